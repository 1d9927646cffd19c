* capacitance multipliers of the kit's no-resistor pw2dn card, taken from the
* combined models' corner value, so that its cj follows the same corner as the
* combined card's and only the series resistance is left out
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
