magic
tech sky130A
magscale 1 2
timestamp 1798028255
<< metal3 >>
rect 12000 14052 14372 14080
rect 12000 12028 14288 14052
rect 14352 12028 14372 14052
rect 12000 12000 14372 12028
rect 0 11052 2372 11080
rect 0 9028 2288 11052
rect 2352 9028 2372 11052
rect 0 9000 2372 9028
rect 3000 11052 5372 11080
rect 3000 9028 5288 11052
rect 5352 9028 5372 11052
rect 3000 9000 5372 9028
rect 6000 11052 8372 11080
rect 6000 9028 8288 11052
rect 8352 9028 8372 11052
rect 6000 9000 8372 9028
rect 9000 11052 11372 11080
rect 9000 9028 11288 11052
rect 11352 9028 11372 11052
rect 9000 9000 11372 9028
rect 0 8052 2372 8080
rect 0 6028 2288 8052
rect 2352 6028 2372 8052
rect 0 6000 2372 6028
rect 3000 8052 5372 8080
rect 3000 6028 5288 8052
rect 5352 6028 5372 8052
rect 3000 6000 5372 6028
rect 6000 8052 8372 8080
rect 6000 6028 8288 8052
rect 8352 6028 8372 8052
rect 6000 6000 8372 6028
rect 9000 8052 11372 8080
rect 9000 6028 11288 8052
rect 11352 6028 11372 8052
rect 9000 6000 11372 6028
rect 0 5052 2372 5080
rect 0 3028 2288 5052
rect 2352 3028 2372 5052
rect 0 3000 2372 3028
rect 3000 5052 5372 5080
rect 3000 3028 5288 5052
rect 5352 3028 5372 5052
rect 3000 3000 5372 3028
rect 6000 5052 8372 5080
rect 6000 3028 8288 5052
rect 8352 3028 8372 5052
rect 6000 3000 8372 3028
rect 9000 5052 11372 5080
rect 9000 3028 11288 5052
rect 11352 3028 11372 5052
rect 9000 3000 11372 3028
rect 3000 2052 5372 2080
rect 3000 28 5288 2052
rect 5352 28 5372 2052
rect 3000 0 5372 28
rect 6000 2052 8372 2080
rect 6000 28 8288 2052
rect 8352 28 8372 2052
rect 6000 0 8372 28
rect 9000 2052 11372 2080
rect 9000 28 11288 2052
rect 11352 28 11372 2052
rect 9000 0 11372 28
<< via3 >>
rect 14288 12028 14352 14052
rect 2288 9028 2352 11052
rect 5288 9028 5352 11052
rect 8288 9028 8352 11052
rect 11288 9028 11352 11052
rect 2288 6028 2352 8052
rect 5288 6028 5352 8052
rect 8288 6028 8352 8052
rect 11288 6028 11352 8052
rect 2288 3028 2352 5052
rect 5288 3028 5352 5052
rect 8288 3028 8352 5052
rect 11288 3028 11352 5052
rect 5288 28 5352 2052
rect 8288 28 8352 2052
rect 11288 28 11352 2052
<< mimcap >>
rect 12040 14000 14040 14040
rect 12040 12080 12080 14000
rect 14000 12080 14040 14000
rect 12040 12040 14040 12080
rect 40 11000 2040 11040
rect 40 9080 80 11000
rect 2000 9080 2040 11000
rect 40 9040 2040 9080
rect 3040 11000 5040 11040
rect 3040 9080 3080 11000
rect 5000 9080 5040 11000
rect 3040 9040 5040 9080
rect 6040 11000 8040 11040
rect 6040 9080 6080 11000
rect 8000 9080 8040 11000
rect 6040 9040 8040 9080
rect 9040 11000 11040 11040
rect 9040 9080 9080 11000
rect 11000 9080 11040 11000
rect 9040 9040 11040 9080
rect 40 8000 2040 8040
rect 40 6080 80 8000
rect 2000 6080 2040 8000
rect 40 6040 2040 6080
rect 3040 8000 5040 8040
rect 3040 6080 3080 8000
rect 5000 6080 5040 8000
rect 3040 6040 5040 6080
rect 6040 8000 8040 8040
rect 6040 6080 6080 8000
rect 8000 6080 8040 8000
rect 6040 6040 8040 6080
rect 9040 8000 11040 8040
rect 9040 6080 9080 8000
rect 11000 6080 11040 8000
rect 9040 6040 11040 6080
rect 40 5000 2040 5040
rect 40 3080 80 5000
rect 2000 3080 2040 5000
rect 40 3040 2040 3080
rect 3040 5000 5040 5040
rect 3040 3080 3080 5000
rect 5000 3080 5040 5000
rect 3040 3040 5040 3080
rect 6040 5000 8040 5040
rect 6040 3080 6080 5000
rect 8000 3080 8040 5000
rect 6040 3040 8040 3080
rect 9040 5000 11040 5040
rect 9040 3080 9080 5000
rect 11000 3080 11040 5000
rect 9040 3040 11040 3080
rect 3040 2000 5040 2040
rect 3040 80 3080 2000
rect 5000 80 5040 2000
rect 3040 40 5040 80
rect 6040 2000 8040 2040
rect 6040 80 6080 2000
rect 8000 80 8040 2000
rect 6040 40 8040 80
rect 9040 2000 11040 2040
rect 9040 80 9080 2000
rect 11000 80 11040 2000
rect 9040 40 11040 80
<< mimcapcontact >>
rect 12080 12080 14000 14000
rect 80 9080 2000 11000
rect 3080 9080 5000 11000
rect 6080 9080 8000 11000
rect 9080 9080 11000 11000
rect 80 6080 2000 8000
rect 3080 6080 5000 8000
rect 6080 6080 8000 8000
rect 9080 6080 11000 8000
rect 80 3080 2000 5000
rect 3080 3080 5000 5000
rect 6080 3080 8000 5000
rect 9080 3080 11000 5000
rect 3080 80 5000 2000
rect 6080 80 8000 2000
rect 9080 80 11000 2000
<< metal4 >>
rect 14272 14052 14368 14068
rect 12079 14000 14001 14001
rect 12079 12080 12080 14000
rect 14000 12080 14001 14000
rect 12079 12079 14001 12080
rect 14272 12028 14288 14052
rect 14352 12028 14368 14052
rect 14272 12012 14368 12028
rect 2272 11052 2368 11068
rect 79 11000 2001 11001
rect 79 9080 80 11000
rect 2000 9080 2001 11000
rect 79 9079 2001 9080
rect 2272 9028 2288 11052
rect 2352 9028 2368 11052
rect 5272 11052 5368 11068
rect 3079 11000 5001 11001
rect 3079 9080 3080 11000
rect 5000 9080 5001 11000
rect 3079 9079 5001 9080
rect 2272 9012 2368 9028
rect 5272 9028 5288 11052
rect 5352 9028 5368 11052
rect 8272 11052 8368 11068
rect 6079 11000 8001 11001
rect 6079 9080 6080 11000
rect 8000 9080 8001 11000
rect 6079 9079 8001 9080
rect 5272 9012 5368 9028
rect 8272 9028 8288 11052
rect 8352 9028 8368 11052
rect 11272 11052 11368 11068
rect 9079 11000 11001 11001
rect 9079 9080 9080 11000
rect 11000 9080 11001 11000
rect 9079 9079 11001 9080
rect 8272 9012 8368 9028
rect 11272 9028 11288 11052
rect 11352 9028 11368 11052
rect 11272 9012 11368 9028
rect 2272 8052 2368 8068
rect 79 8000 2001 8001
rect 79 6080 80 8000
rect 2000 6080 2001 8000
rect 79 6079 2001 6080
rect 2272 6028 2288 8052
rect 2352 6028 2368 8052
rect 5272 8052 5368 8068
rect 3079 8000 5001 8001
rect 3079 6080 3080 8000
rect 5000 6080 5001 8000
rect 3079 6079 5001 6080
rect 2272 6012 2368 6028
rect 5272 6028 5288 8052
rect 5352 6028 5368 8052
rect 8272 8052 8368 8068
rect 6079 8000 8001 8001
rect 6079 6080 6080 8000
rect 8000 6080 8001 8000
rect 6079 6079 8001 6080
rect 5272 6012 5368 6028
rect 8272 6028 8288 8052
rect 8352 6028 8368 8052
rect 11272 8052 11368 8068
rect 9079 8000 11001 8001
rect 9079 6080 9080 8000
rect 11000 6080 11001 8000
rect 9079 6079 11001 6080
rect 8272 6012 8368 6028
rect 11272 6028 11288 8052
rect 11352 6028 11368 8052
rect 11272 6012 11368 6028
rect 2272 5052 2368 5068
rect 79 5000 2001 5001
rect 79 3080 80 5000
rect 2000 3080 2001 5000
rect 79 3079 2001 3080
rect 2272 3028 2288 5052
rect 2352 3028 2368 5052
rect 5272 5052 5368 5068
rect 3079 5000 5001 5001
rect 3079 3080 3080 5000
rect 5000 3080 5001 5000
rect 3079 3079 5001 3080
rect 2272 3012 2368 3028
rect 5272 3028 5288 5052
rect 5352 3028 5368 5052
rect 8272 5052 8368 5068
rect 6079 5000 8001 5001
rect 6079 3080 6080 5000
rect 8000 3080 8001 5000
rect 6079 3079 8001 3080
rect 5272 3012 5368 3028
rect 8272 3028 8288 5052
rect 8352 3028 8368 5052
rect 11272 5052 11368 5068
rect 9079 5000 11001 5001
rect 9079 3080 9080 5000
rect 11000 3080 11001 5000
rect 9079 3079 11001 3080
rect 8272 3012 8368 3028
rect 11272 3028 11288 5052
rect 11352 3028 11368 5052
rect 11272 3012 11368 3028
rect 5272 2052 5368 2068
rect 3079 2000 5001 2001
rect 3079 80 3080 2000
rect 5000 80 5001 2000
rect 3079 79 5001 80
rect 5272 28 5288 2052
rect 5352 28 5368 2052
rect 8272 2052 8368 2068
rect 6079 2000 8001 2001
rect 6079 80 6080 2000
rect 8000 80 8001 2000
rect 6079 79 8001 80
rect 5272 12 5368 28
rect 8272 28 8288 2052
rect 8352 28 8368 2052
rect 11272 2052 11368 2068
rect 9079 2000 11001 2001
rect 9079 80 9080 2000
rect 11000 80 11001 2000
rect 9079 79 11001 80
rect 8272 12 8368 28
rect 11272 28 11288 2052
rect 11352 28 11368 2052
rect 11272 12 11368 28
<< labels >>
rlabel metal3 12020 12020 12020 12020 0 fa1
rlabel mimcapcontact 13000 13000 13000 13000 0 ta1
rlabel metal3 3020 20 3020 20 0 fb1
rlabel mimcapcontact 4000 1000 4000 1000 0 tb1
rlabel metal3 6020 20 6020 20 0 fa2
rlabel mimcapcontact 7000 1000 7000 1000 0 ta2
rlabel metal3 9020 20 9020 20 0 fb2
rlabel mimcapcontact 10000 1000 10000 1000 0 tb2
rlabel metal3 20 3020 20 3020 0 fa2
rlabel mimcapcontact 1000 4000 1000 4000 0 ta2
rlabel metal3 3020 3020 3020 3020 0 fb2
rlabel mimcapcontact 4000 4000 4000 4000 0 tb2
rlabel metal3 6020 3020 6020 3020 0 fa1
rlabel mimcapcontact 7000 4000 7000 4000 0 ta1
rlabel metal3 9020 3020 9020 3020 0 fb1
rlabel mimcapcontact 10000 4000 10000 4000 0 tb1
rlabel metal3 20 6020 20 6020 0 fb1
rlabel mimcapcontact 1000 7000 1000 7000 0 tb1
rlabel metal3 3020 6020 3020 6020 0 fa1
rlabel mimcapcontact 4000 7000 4000 7000 0 ta1
rlabel metal3 6020 6020 6020 6020 0 fb2
rlabel mimcapcontact 7000 7000 7000 7000 0 tb2
rlabel metal3 9020 6020 9020 6020 0 fa2
rlabel mimcapcontact 10000 7000 10000 7000 0 ta2
rlabel metal3 20 9020 20 9020 0 fb2
rlabel mimcapcontact 1000 10000 1000 10000 0 tb2
rlabel metal3 3020 9020 3020 9020 0 fa2
rlabel mimcapcontact 4000 10000 4000 10000 0 ta2
rlabel metal3 6020 9020 6020 9020 0 fb1
rlabel mimcapcontact 7000 10000 7000 10000 0 tb1
rlabel metal3 9020 9020 9020 9020 0 fa1
rlabel mimcapcontact 10000 10000 10000 10000 0 ta1
<< end >>
