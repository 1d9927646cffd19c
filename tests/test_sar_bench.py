import pytest

from titrate import sar_bench
from titrate.sar_bench import BenchError

HEADER = """module sar_ctrl #(
  // cycles
  parameter int T_START = 120,
  parameter int T_STEP3 = 40,
  parameter int T_STEP2  = 30,
  parameter int T_STEP1 = 20,
  parameter int T_STEP0 = 10
) (
  input logic clk
);
  localparam int CW = 7;
endmodule
"""


def test_timing_from_parameter_defaults():
    timing = sar_bench.read_timing(HEADER)
    assert timing == {"T_START": 120, "T_STEP3": 40, "T_STEP2": 30, "T_STEP1": 20, "T_STEP0": 10}
    assert list(timing) == list(sar_bench.TIMING)


def test_ready_edge_adds_synchroniser_and_decision_edge():
    assert sar_bench.ready_edge(sar_bench.read_timing(HEADER)) == 2 + 1 + 120 + 40 + 30 + 20 + 10


def test_last_parameter_before_the_bracket():
    text = HEADER.replace("T_STEP0 = 10\n)", "T_STEP0 = 7)")
    assert sar_bench.read_timing(text)["T_STEP0"] == 7


def test_missing_parameter_fails():
    with pytest.raises(BenchError, match="T_STEP1"):
        sar_bench.read_timing(HEADER.replace("T_STEP1", "T_LATER"))


def test_parameter_given_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        sar_bench.read_timing(HEADER.replace("localparam int CW = 7", "parameter int T_START = 90,"))


def test_testbench_options_carry_the_timing():
    timing = sar_bench.read_timing(HEADER)
    options, files = sar_bench.sources("rtl", "sar_reset_tb", timing)
    assert "-Psar_reset_tb.T_STEP2=30" in options
    assert files[-1].name == "sky130_fd_sc_hd.v"


def test_ready_edge_printed_by_the_testbench_is_checked():
    timing = sar_bench.read_timing(HEADER)
    sar_bench.check_ready_edge("READY on edge 223\nfailures = 0\n", "sar_tb", "rtl", timing)
    with pytest.raises(BenchError, match="223"):
        sar_bench.check_ready_edge("READY on edge 201\nfailures = 0\n", "sar_tb", "rtl", timing)
    with pytest.raises(BenchError, match="none"):
        sar_bench.check_ready_edge("failures = 0\n", "sar_tb", "netlist", timing)
