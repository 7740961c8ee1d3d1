ALLOQ code retimer testbench, written by benches/retimer_gen.py
* -----------------------------------------------------------------------------
* retimer.sp    word capture, Gray count, sign map and reference loss
* -----------------------------------------------------------------------------

* Written by benches/retimer_gen.py, which holds the word and sign patterns.

* The DTC runs alone first (probe 1), and lead is set from its delay at the
* largest code before the bench runs.
.param probe = 1
.param dtc_code = 0
.param lead = 0
.csparam lead = {lead}

* ------------------------------------------------------------------ supplies
vsup vdd  0 {vdd}
vld  vddl 0 {vdd}
vss  vss  0 0

.if (probe == 1)

* ------------------------------------------------------------------ DTC alone
* input and loads as in the dtc bench
vprobe_src probe_src 0 pulse(0 {vdd} 1n 30p 30p 1.5n 4n)
rprobe     probe_src probe_in0 200
xprobe_in1 probe_in1 probe_in0 vdd vss sg13g2_inv_2
xprobe_in2 probe_in  probe_in1 vdd vss sg13g2_inv_4
vprobe_code9 probe_code9 0 {vdd * (floor(dtc_code / 512) - 2 * floor(dtc_code / 1024))}
vprobe_code8 probe_code8 0 {vdd * (floor(dtc_code / 256) - 2 * floor(dtc_code / 512))}
vprobe_code7 probe_code7 0 {vdd * (floor(dtc_code / 128) - 2 * floor(dtc_code / 256))}
vprobe_code6 probe_code6 0 {vdd * (floor(dtc_code / 64) - 2 * floor(dtc_code / 128))}
vprobe_code5 probe_code5 0 {vdd * (floor(dtc_code / 32) - 2 * floor(dtc_code / 64))}
vprobe_code4 probe_code4 0 {vdd * (floor(dtc_code / 16) - 2 * floor(dtc_code / 32))}
vprobe_code3 probe_code3 0 {vdd * (floor(dtc_code / 8) - 2 * floor(dtc_code / 16))}
vprobe_code2 probe_code2 0 {vdd * (floor(dtc_code / 4) - 2 * floor(dtc_code / 8))}
vprobe_code1 probe_code1 0 {vdd * (floor(dtc_code / 2) - 2 * floor(dtc_code / 4))}
vprobe_code0 probe_code0 0 {vdd * (floor(dtc_code / 1) - 2 * floor(dtc_code / 2))}
vprobe_bypass probe_bypass 0 0
xprobe probe_in probe_code9 probe_code8 probe_code7 probe_code6 probe_code5 probe_code4 probe_code3 probe_code2 probe_code1 probe_code0
+ probe_bypass probe_out vdd vss dtc
xprobe_load1 probe_q1 probe_qn1 probe_out vdd vdd vdd vss sg13g2_dfrbp_1
xprobe_load2 probe_q2 probe_qn2 probe_out vdd vdd vdd vss sg13g2_dfrbp_1
cprobe_load  probe_out vss 10f

.else

* ------------------------------------------------------------------ clocks
* Reference at 250 MHz, high at the start, stopped low after 262 ns and
* back at 288 ns. div leads each reference rising edge by the
* largest DTC delay of the corner, and the DTC edge follows div by that delay
* less 0 to 0.3 ns (0 from the sweep on).
vref_src ref_src 0 pwl(0 0 2.000n 0 2.050n {vdd} 4.000n {vdd} 4.050n 0 6.000n 0 6.050n {vdd} 
+ 8.000n {vdd} 8.050n 0 10.000n 0 10.050n {vdd} 12.000n {vdd} 12.050n 0 14.000n 0 14.050n {vdd} 
+ 16.000n {vdd} 16.050n 0 18.000n 0 18.050n {vdd} 20.000n {vdd} 20.050n 0 22.000n 0 22.050n {vdd} 
+ 24.000n {vdd} 24.050n 0 26.000n 0 26.050n {vdd} 28.000n {vdd} 28.050n 0 30.000n 0 30.050n {vdd} 
+ 32.000n {vdd} 32.050n 0 34.000n 0 34.050n {vdd} 36.000n {vdd} 36.050n 0 38.000n 0 38.050n {vdd} 
+ 40.000n {vdd} 40.050n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 46.000n 0 46.050n {vdd} 
+ 48.000n {vdd} 48.050n 0 50.000n 0 50.050n {vdd} 52.000n {vdd} 52.050n 0 54.000n 0 54.050n {vdd} 
+ 56.000n {vdd} 56.050n 0 58.000n 0 58.050n {vdd} 60.000n {vdd} 60.050n 0 62.000n 0 62.050n {vdd} 
+ 64.000n {vdd} 64.050n 0 66.000n 0 66.050n {vdd} 68.000n {vdd} 68.050n 0 70.000n 0 70.050n {vdd} 
+ 72.000n {vdd} 72.050n 0 74.000n 0 74.050n {vdd} 76.000n {vdd} 76.050n 0 78.000n 0 78.050n {vdd} 
+ 80.000n {vdd} 80.050n 0 82.000n 0 82.050n {vdd} 84.000n {vdd} 84.050n 0 86.000n 0 86.050n {vdd} 
+ 88.000n {vdd} 88.050n 0 90.000n 0 90.050n {vdd} 92.000n {vdd} 92.050n 0 94.000n 0 94.050n {vdd} 
+ 96.000n {vdd} 96.050n 0 98.000n 0 98.050n {vdd} 100.000n {vdd} 100.050n 0 
+ 102.000n 0 102.050n {vdd} 104.000n {vdd} 104.050n 0 106.000n 0 106.050n {vdd} 
+ 108.000n {vdd} 108.050n 0 110.000n 0 110.050n {vdd} 112.000n {vdd} 112.050n 0 
+ 114.000n 0 114.050n {vdd} 116.000n {vdd} 116.050n 0 118.000n 0 118.050n {vdd} 
+ 120.000n {vdd} 120.050n 0 122.000n 0 122.050n {vdd} 124.000n {vdd} 124.050n 0 
+ 126.000n 0 126.050n {vdd} 128.000n {vdd} 128.050n 0 130.000n 0 130.050n {vdd} 
+ 132.000n {vdd} 132.050n 0 134.000n 0 134.050n {vdd} 136.000n {vdd} 136.050n 0 
+ 138.000n 0 138.050n {vdd} 140.000n {vdd} 140.050n 0 142.000n 0 142.050n {vdd} 
+ 144.000n {vdd} 144.050n 0 146.000n 0 146.050n {vdd} 148.000n {vdd} 148.050n 0 
+ 150.000n 0 150.050n {vdd} 152.000n {vdd} 152.050n 0 154.000n 0 154.050n {vdd} 
+ 156.000n {vdd} 156.050n 0 158.000n 0 158.050n {vdd} 160.000n {vdd} 160.050n 0 
+ 162.000n 0 162.050n {vdd} 164.000n {vdd} 164.050n 0 166.000n 0 166.050n {vdd} 
+ 168.000n {vdd} 168.050n 0 170.000n 0 170.050n {vdd} 172.000n {vdd} 172.050n 0 
+ 174.000n 0 174.050n {vdd} 176.000n {vdd} 176.050n 0 178.000n 0 178.050n {vdd} 
+ 180.000n {vdd} 180.050n 0 182.000n 0 182.050n {vdd} 184.000n {vdd} 184.050n 0 
+ 186.000n 0 186.050n {vdd} 188.000n {vdd} 188.050n 0 190.000n 0 190.050n {vdd} 
+ 192.000n {vdd} 192.050n 0 194.000n 0 194.050n {vdd} 196.000n {vdd} 196.050n 0 
+ 198.000n 0 198.050n {vdd} 200.000n {vdd} 200.050n 0 202.000n 0 202.050n {vdd} 
+ 204.000n {vdd} 204.050n 0 206.000n 0 206.050n {vdd} 208.000n {vdd} 208.050n 0 
+ 210.000n 0 210.050n {vdd} 212.000n {vdd} 212.050n 0 214.000n 0 214.050n {vdd} 
+ 216.000n {vdd} 216.050n 0 218.000n 0 218.050n {vdd} 220.000n {vdd} 220.050n 0 
+ 222.000n 0 222.050n {vdd} 224.000n {vdd} 224.050n 0 226.000n 0 226.050n {vdd} 
+ 228.000n {vdd} 228.050n 0 230.000n 0 230.050n {vdd} 232.000n {vdd} 232.050n 0 
+ 234.000n 0 234.050n {vdd} 236.000n {vdd} 236.050n 0 238.000n 0 238.050n {vdd} 
+ 240.000n {vdd} 240.050n 0 242.000n 0 242.050n {vdd} 244.000n {vdd} 244.050n 0 
+ 246.000n 0 246.050n {vdd} 248.000n {vdd} 248.050n 0 250.000n 0 250.050n {vdd} 
+ 252.000n {vdd} 252.050n 0 254.000n 0 254.050n {vdd} 256.000n {vdd} 256.050n 0 
+ 258.000n 0 258.050n {vdd} 260.000n {vdd} 260.050n 0 262.000n 0 262.050n {vdd} 
+ 288.000n {vdd} 288.050n 0 290.000n 0 290.050n {vdd} 292.000n {vdd} 292.050n 0 
+ 294.000n 0 294.050n {vdd} 296.000n {vdd} 296.050n 0 298.000n 0 298.050n {vdd})
vdiv_src div_src 0 pwl(0 {vdd} {4.000n-lead} {vdd} {4.050n-lead} 0 
+ {5.000n-lead} 0 {5.050n-lead} {vdd} {8.000n-lead} {vdd} {8.050n-lead} 0 
+ {9.000n-lead} 0 {9.050n-lead} {vdd} {12.000n-lead} {vdd} {12.050n-lead} 0 
+ {13.000n-lead} 0 {13.050n-lead} {vdd} {16.000n-lead} {vdd} {16.050n-lead} 0 
+ {17.000n-lead} 0 {17.050n-lead} {vdd} {20.000n-lead} {vdd} {20.050n-lead} 0 
+ {21.000n-lead} 0 {21.050n-lead} {vdd} {24.000n-lead} {vdd} {24.050n-lead} 0 
+ {25.000n-lead} 0 {25.050n-lead} {vdd} {28.000n-lead} {vdd} {28.050n-lead} 0 
+ {29.000n-lead} 0 {29.050n-lead} {vdd} {32.000n-lead} {vdd} {32.050n-lead} 0 
+ {33.000n-lead} 0 {33.050n-lead} {vdd} {36.000n-lead} {vdd} {36.050n-lead} 0 
+ {37.000n-lead} 0 {37.050n-lead} {vdd} {40.000n-lead} {vdd} {40.050n-lead} 0 
+ {41.000n-lead} 0 {41.050n-lead} {vdd} {44.000n-lead} {vdd} {44.050n-lead} 0 
+ {45.000n-lead} 0 {45.050n-lead} {vdd} {48.000n-lead} {vdd} {48.050n-lead} 0 
+ {49.000n-lead} 0 {49.050n-lead} {vdd} {52.000n-lead} {vdd} {52.050n-lead} 0 
+ {53.000n-lead} 0 {53.050n-lead} {vdd} {56.000n-lead} {vdd} {56.050n-lead} 0 
+ {57.000n-lead} 0 {57.050n-lead} {vdd} {60.000n-lead} {vdd} {60.050n-lead} 0 
+ {61.000n-lead} 0 {61.050n-lead} {vdd} {64.000n-lead} {vdd} {64.050n-lead} 0 
+ {65.000n-lead} 0 {65.050n-lead} {vdd} {68.000n-lead} {vdd} {68.050n-lead} 0 
+ {69.000n-lead} 0 {69.050n-lead} {vdd} {72.000n-lead} {vdd} {72.050n-lead} 0 
+ {73.000n-lead} 0 {73.050n-lead} {vdd} {76.000n-lead} {vdd} {76.050n-lead} 0 
+ {77.000n-lead} 0 {77.050n-lead} {vdd} {80.000n-lead} {vdd} {80.050n-lead} 0 
+ {81.000n-lead} 0 {81.050n-lead} {vdd} {84.000n-lead} {vdd} {84.050n-lead} 0 
+ {85.000n-lead} 0 {85.050n-lead} {vdd} {88.000n-lead} {vdd} {88.050n-lead} 0 
+ {89.000n-lead} 0 {89.050n-lead} {vdd} {92.000n-lead} {vdd} {92.050n-lead} 0 
+ {93.000n-lead} 0 {93.050n-lead} {vdd} {96.000n-lead} {vdd} {96.050n-lead} 0 
+ {97.000n-lead} 0 {97.050n-lead} {vdd} {100.000n-lead} {vdd} {100.050n-lead} 0 
+ {101.000n-lead} 0 {101.050n-lead} {vdd} {104.000n-lead} {vdd} {104.050n-lead} 0 
+ {105.000n-lead} 0 {105.050n-lead} {vdd} {108.000n-lead} {vdd} {108.050n-lead} 0 
+ {109.000n-lead} 0 {109.050n-lead} {vdd} {112.000n-lead} {vdd} {112.050n-lead} 0 
+ {113.000n-lead} 0 {113.050n-lead} {vdd} {116.000n-lead} {vdd} {116.050n-lead} 0 
+ {117.000n-lead} 0 {117.050n-lead} {vdd} {120.000n-lead} {vdd} {120.050n-lead} 0 
+ {121.000n-lead} 0 {121.050n-lead} {vdd} {124.000n-lead} {vdd} {124.050n-lead} 0 
+ {125.000n-lead} 0 {125.050n-lead} {vdd} {128.000n-lead} {vdd} {128.050n-lead} 0 
+ {129.000n-lead} 0 {129.050n-lead} {vdd} {132.000n-lead} {vdd} {132.050n-lead} 0 
+ {133.000n-lead} 0 {133.050n-lead} {vdd} {136.000n-lead} {vdd} {136.050n-lead} 0 
+ {137.000n-lead} 0 {137.050n-lead} {vdd} {140.000n-lead} {vdd} {140.050n-lead} 0 
+ {141.000n-lead} 0 {141.050n-lead} {vdd} {144.000n-lead} {vdd} {144.050n-lead} 0 
+ {145.000n-lead} 0 {145.050n-lead} {vdd} {148.000n-lead} {vdd} {148.050n-lead} 0 
+ {149.000n-lead} 0 {149.050n-lead} {vdd} {152.000n-lead} {vdd} {152.050n-lead} 0 
+ {153.000n-lead} 0 {153.050n-lead} {vdd} {156.000n-lead} {vdd} {156.050n-lead} 0 
+ {157.000n-lead} 0 {157.050n-lead} {vdd} {160.000n-lead} {vdd} {160.050n-lead} 0 
+ {161.000n-lead} 0 {161.050n-lead} {vdd} {164.000n-lead} {vdd} {164.050n-lead} 0 
+ {165.000n-lead} 0 {165.050n-lead} {vdd} {168.000n-lead} {vdd} {168.050n-lead} 0 
+ {169.000n-lead} 0 {169.050n-lead} {vdd} {172.000n-lead} {vdd} {172.050n-lead} 0 
+ {173.000n-lead} 0 {173.050n-lead} {vdd} {176.000n-lead} {vdd} {176.050n-lead} 0 
+ {177.000n-lead} 0 {177.050n-lead} {vdd} {180.000n-lead} {vdd} {180.050n-lead} 0 
+ {181.000n-lead} 0 {181.050n-lead} {vdd} {184.000n-lead} {vdd} {184.050n-lead} 0 
+ {185.000n-lead} 0 {185.050n-lead} {vdd} {188.000n-lead} {vdd} {188.050n-lead} 0 
+ {189.000n-lead} 0 {189.050n-lead} {vdd} {192.000n-lead} {vdd} {192.050n-lead} 0 
+ {193.000n-lead} 0 {193.050n-lead} {vdd} {196.000n-lead} {vdd} {196.050n-lead} 0 
+ {197.000n-lead} 0 {197.050n-lead} {vdd} {200.000n-lead} {vdd} {200.050n-lead} 0 
+ {201.000n-lead} 0 {201.050n-lead} {vdd} {204.000n-lead} {vdd} {204.050n-lead} 0 
+ {205.000n-lead} 0 {205.050n-lead} {vdd} {208.000n-lead} {vdd} {208.050n-lead} 0 
+ {209.000n-lead} 0 {209.050n-lead} {vdd} {212.000n-lead} {vdd} {212.050n-lead} 0 
+ {213.000n-lead} 0 {213.050n-lead} {vdd} {216.000n-lead} {vdd} {216.050n-lead} 0 
+ {217.000n-lead} 0 {217.050n-lead} {vdd} {220.000n-lead} {vdd} {220.050n-lead} 0 
+ {221.000n-lead} 0 {221.050n-lead} {vdd} {224.000n-lead} {vdd} {224.050n-lead} 0 
+ {225.000n-lead} 0 {225.050n-lead} {vdd} {228.000n-lead} {vdd} {228.050n-lead} 0 
+ {229.000n-lead} 0 {229.050n-lead} {vdd} {232.000n-lead} {vdd} {232.050n-lead} 0 
+ {233.000n-lead} 0 {233.050n-lead} {vdd} {236.000n-lead} {vdd} {236.050n-lead} 0 
+ {237.000n-lead} 0 {237.050n-lead} {vdd} {240.000n-lead} {vdd} {240.050n-lead} 0 
+ {241.000n-lead} 0 {241.050n-lead} {vdd} {244.000n-lead} {vdd} {244.050n-lead} 0 
+ {245.000n-lead} 0 {245.050n-lead} {vdd} {248.000n-lead} {vdd} {248.050n-lead} 0 
+ {249.000n-lead} 0 {249.050n-lead} {vdd} {252.000n-lead} {vdd} {252.050n-lead} 0 
+ {253.000n-lead} 0 {253.050n-lead} {vdd} {256.000n-lead} {vdd} {256.050n-lead} 0 
+ {257.000n-lead} 0 {257.050n-lead} {vdd} {260.000n-lead} {vdd} {260.050n-lead} 0 
+ {261.000n-lead} 0 {261.050n-lead} {vdd} {264.000n-lead} {vdd} {264.050n-lead} 0 
+ {265.000n-lead} 0 {265.050n-lead} {vdd} {268.000n-lead} {vdd} {268.050n-lead} 0 
+ {269.000n-lead} 0 {269.050n-lead} {vdd} {272.000n-lead} {vdd} {272.050n-lead} 0 
+ {273.000n-lead} 0 {273.050n-lead} {vdd} {276.000n-lead} {vdd} {276.050n-lead} 0 
+ {277.000n-lead} 0 {277.050n-lead} {vdd} {280.000n-lead} {vdd} {280.050n-lead} 0 
+ {281.000n-lead} 0 {281.050n-lead} {vdd} {284.000n-lead} {vdd} {284.050n-lead} 0 
+ {285.000n-lead} 0 {285.050n-lead} {vdd} {288.000n-lead} {vdd} {288.050n-lead} 0 
+ {289.000n-lead} 0 {289.050n-lead} {vdd} {292.000n-lead} {vdd} {292.050n-lead} 0 
+ {293.000n-lead} 0 {293.050n-lead} {vdd} {296.000n-lead} {vdd} {296.050n-lead} 0 
+ {297.000n-lead} 0 {297.050n-lead} {vdd})
vdtc_src dtc_src 0 pwl(0 {vdd} 3.900n {vdd} 3.950n 0 4.900n 0 4.950n {vdd} 7.800n {vdd} 7.850n 0 
+ 8.800n 0 8.850n {vdd} 11.700n {vdd} 11.750n 0 12.700n 0 12.750n {vdd} 16.000n {vdd} 16.050n 0 
+ 17.000n 0 17.050n {vdd} 19.900n {vdd} 19.950n 0 20.900n 0 20.950n {vdd} 23.800n {vdd} 23.850n 0 
+ 24.800n 0 24.850n {vdd} 27.700n {vdd} 27.750n 0 28.700n 0 28.750n {vdd} 32.000n {vdd} 32.050n 0 
+ 33.000n 0 33.050n {vdd} 35.900n {vdd} 35.950n 0 36.900n 0 36.950n {vdd} 39.800n {vdd} 39.850n 0 
+ 40.800n 0 40.850n {vdd} 43.700n {vdd} 43.750n 0 44.700n 0 44.750n {vdd} 48.000n {vdd} 48.050n 0 
+ 49.000n 0 49.050n {vdd} 51.900n {vdd} 51.950n 0 52.900n 0 52.950n {vdd} 55.800n {vdd} 55.850n 0 
+ 56.800n 0 56.850n {vdd} 59.700n {vdd} 59.750n 0 60.700n 0 60.750n {vdd} 64.000n {vdd} 64.050n 0 
+ 65.000n 0 65.050n {vdd} 67.900n {vdd} 67.950n 0 68.900n 0 68.950n {vdd} 71.800n {vdd} 71.850n 0 
+ 72.800n 0 72.850n {vdd} 75.700n {vdd} 75.750n 0 76.700n 0 76.750n {vdd} 80.000n {vdd} 80.050n 0 
+ 81.000n 0 81.050n {vdd} 83.900n {vdd} 83.950n 0 84.900n 0 84.950n {vdd} 87.800n {vdd} 87.850n 0 
+ 88.800n 0 88.850n {vdd} 91.700n {vdd} 91.750n 0 92.700n 0 92.750n {vdd} 96.000n {vdd} 96.050n 0 
+ 97.000n 0 97.050n {vdd} 99.900n {vdd} 99.950n 0 100.900n 0 100.950n {vdd} 
+ 103.800n {vdd} 103.850n 0 104.800n 0 104.850n {vdd} 107.700n {vdd} 107.750n 0 
+ 108.700n 0 108.750n {vdd} 112.000n {vdd} 112.050n 0 113.000n 0 113.050n {vdd} 
+ 115.900n {vdd} 115.950n 0 116.900n 0 116.950n {vdd} 119.800n {vdd} 119.850n 0 
+ 120.800n 0 120.850n {vdd} 123.700n {vdd} 123.750n 0 124.700n 0 124.750n {vdd} 
+ 128.000n {vdd} 128.050n 0 129.000n 0 129.050n {vdd} 132.000n {vdd} 132.050n 0 
+ 133.000n 0 133.050n {vdd} 136.000n {vdd} 136.050n 0 137.000n 0 137.050n {vdd} 
+ 140.000n {vdd} 140.050n 0 141.000n 0 141.050n {vdd} 144.000n {vdd} 144.050n 0 
+ 145.000n 0 145.050n {vdd} 148.000n {vdd} 148.050n 0 149.000n 0 149.050n {vdd} 
+ 152.000n {vdd} 152.050n 0 153.000n 0 153.050n {vdd} 156.000n {vdd} 156.050n 0 
+ 157.000n 0 157.050n {vdd} 160.000n {vdd} 160.050n 0 161.000n 0 161.050n {vdd} 
+ 164.000n {vdd} 164.050n 0 165.000n 0 165.050n {vdd} 168.000n {vdd} 168.050n 0 
+ 169.000n 0 169.050n {vdd} 172.000n {vdd} 172.050n 0 173.000n 0 173.050n {vdd} 
+ 176.000n {vdd} 176.050n 0 177.000n 0 177.050n {vdd} 180.000n {vdd} 180.050n 0 
+ 181.000n 0 181.050n {vdd} 184.000n {vdd} 184.050n 0 185.000n 0 185.050n {vdd} 
+ 188.000n {vdd} 188.050n 0 189.000n 0 189.050n {vdd} 192.000n {vdd} 192.050n 0 
+ 193.000n 0 193.050n {vdd} 196.000n {vdd} 196.050n 0 197.000n 0 197.050n {vdd} 
+ 200.000n {vdd} 200.050n 0 201.000n 0 201.050n {vdd} 204.000n {vdd} 204.050n 0 
+ 205.000n 0 205.050n {vdd} 208.000n {vdd} 208.050n 0 209.000n 0 209.050n {vdd} 
+ 212.000n {vdd} 212.050n 0 213.000n 0 213.050n {vdd} 216.000n {vdd} 216.050n 0 
+ 217.000n 0 217.050n {vdd} 220.000n {vdd} 220.050n 0 221.000n 0 221.050n {vdd} 
+ 224.000n {vdd} 224.050n 0 225.000n 0 225.050n {vdd} 228.000n {vdd} 228.050n 0 
+ 229.000n 0 229.050n {vdd} 232.000n {vdd} 232.050n 0 233.000n 0 233.050n {vdd} 
+ 236.000n {vdd} 236.050n 0 237.000n 0 237.050n {vdd} 240.000n {vdd} 240.050n 0 
+ 241.000n 0 241.050n {vdd} 244.000n {vdd} 244.050n 0 245.000n 0 245.050n {vdd} 
+ 248.000n {vdd} 248.050n 0 249.000n 0 249.050n {vdd} 252.000n {vdd} 252.050n 0 
+ 253.000n 0 253.050n {vdd} 256.000n {vdd} 256.050n 0 257.000n 0 257.050n {vdd} 
+ 260.000n {vdd} 260.050n 0 261.000n 0 261.050n {vdd} 264.000n {vdd} 264.050n 0 
+ 265.000n 0 265.050n {vdd} 268.000n {vdd} 268.050n 0 269.000n 0 269.050n {vdd} 
+ 272.000n {vdd} 272.050n 0 273.000n 0 273.050n {vdd} 276.000n {vdd} 276.050n 0 
+ 277.000n 0 277.050n {vdd} 280.000n {vdd} 280.050n 0 281.000n 0 281.050n {vdd} 
+ 284.000n {vdd} 284.050n 0 285.000n 0 285.050n {vdd} 288.000n {vdd} 288.050n 0 
+ 289.000n 0 289.050n {vdd} 292.000n {vdd} 292.050n 0 293.000n 0 293.050n {vdd} 
+ 296.000n {vdd} 296.050n 0 297.000n 0 297.050n {vdd})
xref_drv ref    ref_src vddl vss sg13g2_inv_2
xdiv_drv div    div_src vddl vss sg13g2_inv_2
xdtc_drv dtcout dtc_src vddl vss sg13g2_inv_2

* ------------------------------------------------------------------ words and sign
* Words are valid 1.0 ns after clk_logic rises at tt (1.37 ns after
* the reference source falls), and on even main clocks they change 0.3 ns
* after it. From logic clock 16 on both words come 6.0 ns later and
* 100 ps more on every clock to find the capture margin.
vwords23_src words23_src 0 pwl(0 {vdd} 18.670n {vdd} 18.720n 0 27.370n 0 27.420n {vdd} 
+ 66.670n {vdd} 66.720n 0 75.370n 0 75.420n {vdd} 82.670n {vdd} 82.720n 0 98.670n 0 98.720n {vdd} 
+ 114.670n {vdd} 114.720n 0 137.370n 0 137.420n {vdd} 145.470n {vdd} 145.520n 0 
+ 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 
+ 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 
+ 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 
+ 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 
+ 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords23_drv words23 words23_src vddl vss sg13g2_inv_1
vwords22_src words22_src 0 pwl(0 0 11.370n 0 11.420n {vdd} 27.370n {vdd} 27.420n 0 
+ 34.670n 0 34.720n {vdd} 59.370n {vdd} 59.420n 0 66.670n 0 66.720n {vdd} 98.670n {vdd} 98.720n 0 
+ 114.670n 0 114.720n {vdd} 137.370n {vdd} 137.420n 0 145.470n 0 145.520n {vdd} 
+ 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 169.770n {vdd} 169.820n 0 
+ 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 194.070n 0 194.120n {vdd} 
+ 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 218.370n {vdd} 218.420n 0 
+ 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 242.670n 0 242.720n {vdd} 
+ 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords22_drv words22 words22_src vddl vss sg13g2_inv_1
vwords21_src words21_src 0 pwl(0 {vdd} 27.370n {vdd} 27.420n 0 43.370n 0 43.420n {vdd} 
+ 59.370n {vdd} 59.420n 0 75.370n 0 75.420n {vdd} 98.670n {vdd} 98.720n 0 114.670n 0 114.720n {vdd} 
+ 123.370n {vdd} 123.420n 0 137.370n 0 137.420n {vdd} 145.470n {vdd} 145.520n 0 
+ 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 
+ 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 
+ 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 
+ 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 
+ 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords21_drv words21 words21_src vddl vss sg13g2_inv_1
vwords20_src words20_src 0 pwl(0 0 11.370n 0 11.420n {vdd} 18.670n {vdd} 18.720n 0 
+ 43.370n 0 43.420n {vdd} 50.670n {vdd} 50.720n 0 66.670n 0 66.720n {vdd} 75.370n {vdd} 75.420n 0 
+ 82.670n 0 82.720n {vdd} 91.370n {vdd} 91.420n 0 107.370n 0 107.420n {vdd} 
+ 114.670n {vdd} 114.720n 0 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 
+ 161.670n 0 161.720n {vdd} 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 
+ 185.970n {vdd} 186.020n 0 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 
+ 210.270n 0 210.320n {vdd} 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 
+ 234.570n {vdd} 234.620n 0 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 
+ 258.870n 0 258.920n {vdd})
xwords20_drv words20 words20_src vddl vss sg13g2_inv_1
vwords19_src words19_src 0 pwl(0 {vdd} 11.370n {vdd} 11.420n 0 27.370n 0 27.420n {vdd} 
+ 50.670n {vdd} 50.720n 0 59.370n 0 59.420n {vdd} 75.370n {vdd} 75.420n 0 107.370n 0 107.420n {vdd} 
+ 114.670n {vdd} 114.720n 0 137.370n 0 137.420n {vdd} 145.470n {vdd} 145.520n 0 
+ 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 
+ 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 
+ 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 
+ 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 
+ 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords19_drv words19 words19_src vddl vss sg13g2_inv_1
vwords18_src words18_src 0 pwl(0 {vdd} 11.370n {vdd} 11.420n 0 18.670n 0 18.720n {vdd} 
+ 27.370n {vdd} 27.420n 0 75.370n 0 75.420n {vdd} 107.370n {vdd} 107.420n 0 
+ 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 
+ 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 
+ 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 
+ 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 
+ 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords18_drv words18 words18_src vddl vss sg13g2_inv_1
vwords17_src words17_src 0 pwl(0 0 11.370n 0 11.420n {vdd} 18.670n {vdd} 18.720n 0 
+ 27.370n 0 27.420n {vdd} 34.670n {vdd} 34.720n 0 50.670n 0 50.720n {vdd} 66.670n {vdd} 66.720n 0 
+ 75.370n 0 75.420n {vdd} 91.370n {vdd} 91.420n 0 137.370n 0 137.420n {vdd} 
+ 145.470n {vdd} 145.520n 0 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 
+ 169.770n 0 169.820n {vdd} 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 
+ 194.070n {vdd} 194.120n 0 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 
+ 218.370n 0 218.420n {vdd} 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 
+ 242.670n {vdd} 242.720n 0 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords17_drv words17 words17_src vddl vss sg13g2_inv_1
vwords16_src words16_src 0 pwl(0 0 11.370n 0 11.420n {vdd} 18.670n {vdd} 18.720n 0 
+ 34.670n 0 34.720n {vdd} 43.370n {vdd} 43.420n 0 50.670n 0 50.720n {vdd} 59.370n {vdd} 59.420n 0 
+ 75.370n 0 75.420n {vdd} 98.670n {vdd} 98.720n 0 107.370n 0 107.420n {vdd} 
+ 114.670n {vdd} 114.720n 0 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 
+ 161.670n 0 161.720n {vdd} 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 
+ 185.970n {vdd} 186.020n 0 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 
+ 210.270n 0 210.320n {vdd} 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 
+ 234.570n {vdd} 234.620n 0 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 
+ 258.870n 0 258.920n {vdd})
xwords16_drv words16 words16_src vddl vss sg13g2_inv_1
vwords15_src words15_src 0 pwl(0 {vdd} 27.370n {vdd} 27.420n 0 34.670n 0 34.720n {vdd} 
+ 43.370n {vdd} 43.420n 0 50.670n 0 50.720n {vdd} 59.370n {vdd} 59.420n 0 66.670n 0 66.720n {vdd} 
+ 98.670n {vdd} 98.720n 0 107.370n 0 107.420n {vdd} 145.470n {vdd} 145.520n 0 
+ 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 
+ 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 
+ 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 
+ 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 
+ 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords15_drv words15 words15_src vddl vss sg13g2_inv_1
vwords14_src words14_src 0 pwl(0 0 11.370n 0 11.420n {vdd} 18.670n {vdd} 18.720n 0 
+ 27.370n 0 27.420n {vdd} 34.670n {vdd} 34.720n 0 59.370n 0 59.420n {vdd} 66.670n {vdd} 66.720n 0 
+ 75.370n 0 75.420n {vdd} 91.370n {vdd} 91.420n 0 98.670n 0 98.720n {vdd} 107.370n {vdd} 107.420n 0 
+ 114.670n 0 114.720n {vdd} 123.370n {vdd} 123.420n 0 145.470n 0 145.520n {vdd} 
+ 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 169.770n {vdd} 169.820n 0 
+ 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 194.070n 0 194.120n {vdd} 
+ 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 218.370n {vdd} 218.420n 0 
+ 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 242.670n 0 242.720n {vdd} 
+ 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords14_drv words14 words14_src vddl vss sg13g2_inv_1
vwords13_src words13_src 0 pwl(0 {vdd} 18.670n {vdd} 18.720n 0 27.370n 0 27.420n {vdd} 
+ 43.370n {vdd} 43.420n 0 50.670n 0 50.720n {vdd} 59.370n {vdd} 59.420n 0 75.370n 0 75.420n {vdd} 
+ 114.670n {vdd} 114.720n 0 123.370n 0 123.420n {vdd} 145.470n {vdd} 145.520n 0 
+ 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 
+ 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 
+ 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 
+ 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 
+ 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords13_drv words13 words13_src vddl vss sg13g2_inv_1
vwords12_src words12_src 0 pwl(0 {vdd} 18.670n {vdd} 18.720n 0 27.370n 0 27.420n {vdd} 
+ 34.670n {vdd} 34.720n 0 43.370n 0 43.420n {vdd} 66.670n {vdd} 66.720n 0 75.370n 0 75.420n {vdd} 
+ 91.370n {vdd} 91.420n 0 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 
+ 161.670n 0 161.720n {vdd} 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 
+ 185.970n {vdd} 186.020n 0 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 
+ 210.270n 0 210.320n {vdd} 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 
+ 234.570n {vdd} 234.620n 0 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 
+ 258.870n 0 258.920n {vdd})
xwords12_drv words12 words12_src vddl vss sg13g2_inv_1
vwords11_src words11_src 0 pwl(0 {vdd} 43.370n {vdd} 43.420n 0 50.670n 0 50.720n {vdd} 
+ 66.670n {vdd} 66.720n 0 75.370n 0 75.420n {vdd} 82.670n {vdd} 82.720n 0 91.370n 0 91.420n {vdd} 
+ 98.670n {vdd} 98.720n 0 107.370n 0 107.420n {vdd} 137.370n {vdd} 137.420n 0 
+ 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 
+ 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 
+ 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 
+ 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 
+ 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords11_drv words11 words11_src vddl vss sg13g2_inv_1
vwords10_src words10_src 0 pwl(0 0 18.670n 0 18.720n {vdd} 75.370n {vdd} 75.420n 0 
+ 82.670n 0 82.720n {vdd} 91.370n {vdd} 91.420n 0 98.670n 0 98.720n {vdd} 123.370n {vdd} 123.420n 0 
+ 137.370n 0 137.420n {vdd} 145.470n {vdd} 145.520n 0 153.570n 0 153.620n {vdd} 
+ 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 177.870n {vdd} 177.920n 0 
+ 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 202.170n 0 202.220n {vdd} 
+ 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 226.470n {vdd} 226.520n 0 
+ 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 250.770n 0 250.820n {vdd} 
+ 258.870n {vdd} 258.920n 0)
xwords10_drv words10 words10_src vddl vss sg13g2_inv_1
vwords9_src words9_src 0 pwl(0 {vdd} 43.370n {vdd} 43.420n 0 50.670n 0 50.720n {vdd} 
+ 91.370n {vdd} 91.420n 0 107.370n 0 107.420n {vdd} 114.670n {vdd} 114.720n 0 
+ 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 
+ 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 
+ 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 
+ 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 
+ 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords9_drv words9 words9_src vddl vss sg13g2_inv_1
vwords8_src words8_src 0 pwl(0 {vdd} 27.370n {vdd} 27.420n 0 34.670n 0 34.720n {vdd} 
+ 43.370n {vdd} 43.420n 0 59.370n 0 59.420n {vdd} 66.670n {vdd} 66.720n 0 75.370n 0 75.420n {vdd} 
+ 91.370n {vdd} 91.420n 0 114.670n 0 114.720n {vdd} 123.370n {vdd} 123.420n 0 
+ 137.370n 0 137.420n {vdd} 145.470n {vdd} 145.520n 0 153.570n 0 153.620n {vdd} 
+ 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 177.870n {vdd} 177.920n 0 
+ 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 202.170n 0 202.220n {vdd} 
+ 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 226.470n {vdd} 226.520n 0 
+ 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 250.770n 0 250.820n {vdd} 
+ 258.870n {vdd} 258.920n 0)
xwords8_drv words8 words8_src vddl vss sg13g2_inv_1
vwords7_src words7_src 0 pwl(0 {vdd} 18.670n {vdd} 18.720n 0 43.370n 0 43.420n {vdd} 
+ 59.370n {vdd} 59.420n 0 66.670n 0 66.720n {vdd} 75.370n {vdd} 75.420n 0 82.670n 0 82.720n {vdd} 
+ 98.670n {vdd} 98.720n 0 107.370n 0 107.420n {vdd} 123.370n {vdd} 123.420n 0 
+ 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 
+ 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 
+ 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 
+ 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 
+ 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords7_drv words7 words7_src vddl vss sg13g2_inv_1
vwords6_src words6_src 0 pwl(0 0 18.670n 0 18.720n {vdd} 27.370n {vdd} 27.420n 0 
+ 43.370n 0 43.420n {vdd} 59.370n {vdd} 59.420n 0 98.670n 0 98.720n {vdd} 107.370n {vdd} 107.420n 0 
+ 123.370n 0 123.420n {vdd} 145.470n {vdd} 145.520n 0 153.570n 0 153.620n {vdd} 
+ 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 177.870n {vdd} 177.920n 0 
+ 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 202.170n 0 202.220n {vdd} 
+ 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 226.470n {vdd} 226.520n 0 
+ 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 250.770n 0 250.820n {vdd} 
+ 258.870n {vdd} 258.920n 0)
xwords6_drv words6 words6_src vddl vss sg13g2_inv_1
vwords5_src words5_src 0 pwl(0 0 50.670n 0 50.720n {vdd} 59.370n {vdd} 59.420n 0 
+ 75.370n 0 75.420n {vdd} 82.670n {vdd} 82.720n 0 123.370n 0 123.420n {vdd} 
+ 137.370n {vdd} 137.420n 0 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 
+ 161.670n 0 161.720n {vdd} 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 
+ 185.970n {vdd} 186.020n 0 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 
+ 210.270n 0 210.320n {vdd} 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 
+ 234.570n {vdd} 234.620n 0 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 
+ 258.870n 0 258.920n {vdd})
xwords5_drv words5 words5_src vddl vss sg13g2_inv_1
vwords4_src words4_src 0 pwl(0 {vdd} 11.370n {vdd} 11.420n 0 27.370n 0 27.420n {vdd} 
+ 34.670n {vdd} 34.720n 0 43.370n 0 43.420n {vdd} 50.670n {vdd} 50.720n 0 75.370n 0 75.420n {vdd} 
+ 82.670n {vdd} 82.720n 0 91.370n 0 91.420n {vdd} 107.370n {vdd} 107.420n 0 
+ 114.670n 0 114.720n {vdd} 123.370n {vdd} 123.420n 0 137.370n 0 137.420n {vdd} 
+ 145.470n {vdd} 145.520n 0 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 
+ 169.770n 0 169.820n {vdd} 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 
+ 194.070n {vdd} 194.120n 0 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 
+ 218.370n 0 218.420n {vdd} 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 
+ 242.670n {vdd} 242.720n 0 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords4_drv words4 words4_src vddl vss sg13g2_inv_1
vwords3_src words3_src 0 pwl(0 {vdd} 27.370n {vdd} 27.420n 0 50.670n 0 50.720n {vdd} 
+ 82.670n {vdd} 82.720n 0 98.670n 0 98.720n {vdd} 137.370n {vdd} 137.420n 0 
+ 145.470n 0 145.520n {vdd} 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 
+ 169.770n {vdd} 169.820n 0 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 
+ 194.070n 0 194.120n {vdd} 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 
+ 218.370n {vdd} 218.420n 0 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 
+ 242.670n 0 242.720n {vdd} 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords3_drv words3 words3_src vddl vss sg13g2_inv_1
vwords2_src words2_src 0 pwl(0 {vdd} 11.370n {vdd} 11.420n 0 18.670n 0 18.720n {vdd} 
+ 27.370n {vdd} 27.420n 0 50.670n 0 50.720n {vdd} 75.370n {vdd} 75.420n 0 82.670n 0 82.720n {vdd} 
+ 114.670n {vdd} 114.720n 0 137.370n 0 137.420n {vdd} 145.470n {vdd} 145.520n 0 
+ 153.570n 0 153.620n {vdd} 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 
+ 177.870n {vdd} 177.920n 0 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 
+ 202.170n 0 202.220n {vdd} 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 
+ 226.470n {vdd} 226.520n 0 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 
+ 250.770n 0 250.820n {vdd} 258.870n {vdd} 258.920n 0)
xwords2_drv words2 words2_src vddl vss sg13g2_inv_1
vwords1_src words1_src 0 pwl(0 0 18.670n 0 18.720n {vdd} 66.670n {vdd} 66.720n 0 
+ 98.670n 0 98.720n {vdd} 114.670n {vdd} 114.720n 0 145.470n 0 145.520n {vdd} 
+ 153.570n {vdd} 153.620n 0 161.670n 0 161.720n {vdd} 169.770n {vdd} 169.820n 0 
+ 177.870n 0 177.920n {vdd} 185.970n {vdd} 186.020n 0 194.070n 0 194.120n {vdd} 
+ 202.170n {vdd} 202.220n 0 210.270n 0 210.320n {vdd} 218.370n {vdd} 218.420n 0 
+ 226.470n 0 226.520n {vdd} 234.570n {vdd} 234.620n 0 242.670n 0 242.720n {vdd} 
+ 250.770n {vdd} 250.820n 0 258.870n 0 258.920n {vdd})
xwords1_drv words1 words1_src vddl vss sg13g2_inv_1
vwords0_src words0_src 0 pwl(0 {vdd} 34.670n {vdd} 34.720n 0 43.370n 0 43.420n {vdd} 
+ 59.370n {vdd} 59.420n 0 66.670n 0 66.720n {vdd} 75.370n {vdd} 75.420n 0 82.670n 0 82.720n {vdd} 
+ 91.370n {vdd} 91.420n 0 98.670n 0 98.720n {vdd} 123.370n {vdd} 123.420n 0 
+ 137.370n 0 137.420n {vdd} 145.470n {vdd} 145.520n 0 153.570n 0 153.620n {vdd} 
+ 161.670n {vdd} 161.720n 0 169.770n 0 169.820n {vdd} 177.870n {vdd} 177.920n 0 
+ 185.970n 0 186.020n {vdd} 194.070n {vdd} 194.120n 0 202.170n 0 202.220n {vdd} 
+ 210.270n {vdd} 210.320n 0 218.370n 0 218.420n {vdd} 226.470n {vdd} 226.520n 0 
+ 234.570n 0 234.620n {vdd} 242.670n {vdd} 242.720n 0 250.770n 0 250.820n {vdd} 
+ 258.870n {vdd} 258.920n 0)
xwords0_drv words0 words0_src vddl vss sg13g2_inv_1
* sign changes 1 ns after each reference rising edge
vsign_src sign_src 0 pwl(0 0 5.000n 0 5.050n {vdd} 33.000n {vdd} 33.050n 0 37.000n 0 37.050n {vdd} 
+ 49.000n {vdd} 49.050n 0 57.000n 0 57.050n {vdd} 77.000n {vdd} 77.050n 0 85.000n 0 85.050n {vdd} 
+ 93.000n {vdd} 93.050n 0 97.000n 0 97.050n {vdd} 105.000n {vdd} 105.050n 0 
+ 117.000n 0 117.050n {vdd} 121.000n {vdd} 121.050n 0 125.000n 0 125.050n {vdd} 
+ 129.000n {vdd} 129.050n 0 133.000n 0 133.050n {vdd} 137.000n {vdd} 137.050n 0 
+ 149.000n 0 149.050n {vdd} 157.000n {vdd} 157.050n 0 165.000n 0 165.050n {vdd} 
+ 173.000n {vdd} 173.050n 0 181.000n 0 181.050n {vdd} 189.000n {vdd} 189.050n 0 
+ 197.000n 0 197.050n {vdd} 205.000n {vdd} 205.050n 0 213.000n 0 213.050n {vdd} 
+ 221.000n {vdd} 221.050n 0 229.000n 0 229.050n {vdd} 237.000n {vdd} 237.050n 0 
+ 245.000n 0 245.050n {vdd} 253.000n {vdd} 253.050n 0 261.000n 0 261.050n {vdd} 
+ 269.000n {vdd} 269.050n 0 277.000n 0 277.050n {vdd} 285.000n {vdd} 285.050n 0)
xsign_drv sign sign_src vddl vss sg13g2_inv_1

* ------------------------------------------------------------------ device under test
xdut ref div dtcout words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic p2 p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss code_retimer

* The logic clock toggle has no reset. It is started with clk_logic low by
* forcing its latches, with the reference high so the slave holds and the
* master follows it. The sign pair starts low.
.ic v(xdut.toggle_s)={vdd} v(xdut.toggle_sb)=0 v(xdut.toggle_m)={vdd} v(xdut.toggle_mb)=0
.ic v(xdut.signs1_n)={vdd} v(xdut.signs0_n)={vdd}
* The word B slaves are closed while clk_logic is low and start with the
* first word B, because the operating point fails with them free.
.ic v(xdut.xword_b11.b)={vdd} v(xdut.xword_b10.b)=0 v(xdut.xword_b9.b)={vdd} v(xdut.xword_b8.b)={vdd}
.ic v(xdut.xword_b7.b)={vdd} v(xdut.xword_b6.b)=0 v(xdut.xword_b5.b)=0 v(xdut.xword_b4.b)={vdd}
.ic v(xdut.xword_b3.b)={vdd} v(xdut.xword_b2.b)={vdd} v(xdut.xword_b1.b)=0 v(xdut.xword_b0.b)={vdd}

* ------------------------------------------------------------------ loads
* Kit inverters stand in for the mmd, DTC and logic inputs.
xload_clk_logic clk_logic_load clk_logic vddl vss sg13g2_inv_1
xload_p2 p2_load p2 vddl vss sg13g2_inv_1
xload_p1 p1_load p1 vddl vss sg13g2_inv_1
xload_p0 p0_load p0 vddl vss sg13g2_inv_1
xload_code9 code9_load code9 vddl vss sg13g2_inv_1
xload_code8 code8_load code8 vddl vss sg13g2_inv_1
xload_code7 code7_load code7 vddl vss sg13g2_inv_1
xload_code6 code6_load code6 vddl vss sg13g2_inv_1
xload_code5 code5_load code5 vddl vss sg13g2_inv_1
xload_code4 code4_load code4 vddl vss sg13g2_inv_1
xload_code3 code3_load code3 vddl vss sg13g2_inv_1
xload_code2 code2_load code2 vddl vss sg13g2_inv_1
xload_code1 code1_load code1 vddl vss sg13g2_inv_1
xload_code0 code0_load code0 vddl vss sg13g2_inv_1
xload_gray2 gray2_load gray2 vddl vss sg13g2_inv_1
xload_gray1 gray1_load gray1 vddl vss sg13g2_inv_1
xload_gray0 gray0_load gray0 vddl vss sg13g2_inv_1
xload_signs1 signs1_load signs1 vddl vss sg13g2_inv_1
xload_signs0 signs0_load signs0 vddl vss sg13g2_inv_1
xload_ref_lost ref_lost_load ref_lost vddl vss sg13g2_inv_1
* wire load estimate
cw_clk_logic clk_logic vss 10f

.endif

.control
set num_threads=1

* ------------------------------------------------------------------ DTC over the span
alterparam dtc_code = 0
reset
tran 2p 7n 0 5p
let probe_half = v(vdd)[0] / 2
let tin = 0
let tout = -1
meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null
meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null
let delay = 0
if tout gt tin
  let delay = tout - tin
end
set delay_0 = "$&delay"
alterparam dtc_code = 160
reset
tran 2p 7n 0 5p
let probe_half = v(vdd)[0] / 2
let tin = 0
let tout = -1
meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null
meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null
let delay = 0
if tout gt tin
  let delay = tout - tin
end
set delay_160 = "$&delay"
alterparam dtc_code = 320
reset
tran 2p 7n 0 5p
let probe_half = v(vdd)[0] / 2
let tin = 0
let tout = -1
meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null
meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null
let delay = 0
if tout gt tin
  let delay = tout - tin
end
set delay_320 = "$&delay"
alterparam dtc_code = 480
reset
tran 2p 7n 0 5p
let probe_half = v(vdd)[0] / 2
let tin = 0
let tout = -1
meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null
meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null
let delay = 0
if tout gt tin
  let delay = tout - tin
end
set delay_480 = "$&delay"
alterparam dtc_code = 640
reset
tran 2p 7n 0 5p
let probe_half = v(vdd)[0] / 2
let tin = 0
let tout = -1
meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null
meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null
let delay = 0
if tout gt tin
  let delay = tout - tin
end
set delay_640 = "$&delay"

* ------------------------------------------------------------------ largest code
* K from a line over the span, and the code of one whole divider input period
* at P = 13.7, K / P
let probe_bad = 0
compose span_code values 0 160 320 480 640
if length(span_code) ne 5
  let probe_bad = 1
end
compose span_delay values $delay_0 $delay_160 $delay_320 $delay_480 $delay_640
if length(span_delay) ne 5
  let probe_bad = 1
end
let code_offset = span_code - mean(span_code)
let slope = mean(code_offset * span_delay) / mean(code_offset * code_offset)
let probe_bad = probe_bad or (vecmin(span_delay) le 0) or (slope le 0)
* a failed run adds 1 to the slope, which keeps the division finite
let largest_code = floor(4n / (slope + probe_bad) / 13.7 + 0.5)
let largest_code = largest_code - (largest_code - 1023) * (largest_code gt 1023)
set largest_code = "$&largest_code"
set probe_bad = "$&probe_bad"
alterparam dtc_code = $largest_code
reset
tran 2p 7n 0 5p
let probe_half = v(vdd)[0] / 2
let tin = 0
let tout = -1
meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null
meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null
let delay = 0
if tout gt tin
  let delay = tout - tin
end
set delay_largest = "$&delay"
let probe_bad = $probe_bad or ($delay_largest le 0)
set probe_bad = "$&probe_bad"

* ------------------------------------------------------------------ bench
alterparam lead = $delay_largest
alterparam probe = 0
reset
tran 20p 300n 0 50p
linearize v(vdd) i(vsup) v(ref) v(ref_lost) v(clk_logic) v(p2) v(p1) v(p0) v(code0) v(code1)
+ v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(gray2) v(gray1) v(gray0) v(signs1) v(signs0)
let dt = 20p
let vsupply = mean(v(vdd))
let half = vsupply / 2
let list_bad = 0

* ------------------------------------------------------------------ digital views
let pword = 4096 * (v(p2) gt half) + 2048 * (v(p1) gt half) + 1024 * (v(p0) gt half)
let cword = 0 * v(vdd)
let cword = cword + 1 * (v(code0) gt half)
let cword = cword + 2 * (v(code1) gt half)
let cword = cword + 4 * (v(code2) gt half)
let cword = cword + 8 * (v(code3) gt half)
let cword = cword + 16 * (v(code4) gt half)
let cword = cword + 32 * (v(code5) gt half)
let cword = cword + 64 * (v(code6) gt half)
let cword = cword + 128 * (v(code7) gt half)
let cword = cword + 256 * (v(code8) gt half)
let cword = cword + 512 * (v(code9) gt half)
let captured = pword + cword
let g2 = v(gray2) gt half
let g1 = v(gray1) gt half
let g0 = v(gray0) gt half
let b1 = g2 + g1 - 2 * g2 * g1
let b0 = b1 + g0 - 2 * b1 * g0
let gcount = 4 * g2 + 2 * b1 + b0

* ------------------------------------------------------------------ captured words
* 2 ns after each divider edge (times less lead); region 0 is the main
* pattern, region j the sweep clock j
compose check_time values 6.00n 10.00n 14.00n 18.00n 22.00n 26.00n 30.00n 34.00n 38.00n 42.00n 46.00n 50.00n 54.00n 58.00n 62.00n 66.00n 70.00n 74.00n 78.00n 82.00n 86.00n 90.00n 94.00n 98.00n 102.00n 106.00n 110.00n 114.00n 118.00n 122.00n 126.00n 130.00n 134.00n 138.00n 142.00n 146.00n 150.00n 154.00n 158.00n 162.00n 166.00n 170.00n 174.00n 178.00n 182.00n 186.00n 190.00n 194.00n 198.00n 202.00n 206.00n 210.00n 214.00n 218.00n 222.00n 226.00n 230.00n 234.00n 238.00n 242.00n 246.00n 250.00n 254.00n 258.00n 262.00n 266.00n
if length(check_time) ne 66
  let list_bad = 1
end
compose check_word values 6452 6242 6452 6242 5312 6262 7607 5296 7000 5612 5989 5373 5246 7980 5572 5392 7002 5361 7799 7538 5504 6343 7296 7290 7589 7019 7097 8096 6757 5488 7667 5734 8181 7063 6485 7850 7850 6485 6485 7850 7850 6485 6485 7850 7850 6485 6485 7850 7850 6485 6485 7850 7850 6485 6485 7850 7850 6485 6485 7850 7850 6485 6485 7850 7850 6485
if length(check_word) ne 66
  let list_bad = 1
end
compose check_region values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 16 16 17 17 18 18 19 19 20 20 21 21 22 22 23 23 24 24 25 25 26 26 27 27 28 28 29 29 30 30 31 31
if length(check_region) ne 66
  let list_bad = 1
end
let errors = 0
let sweep_last = -1
let sweep_open = 1
let sweep_region = -1
let sweep_wrong = 0
let i = 0
while i < length(check_time)
  let k = floor((check_time[i] - lead) / dt)
  let wrong = abs(captured[k] - check_word[i]) gt 0.5
  if check_region[i] eq 0
    let errors = errors + wrong
  else
    if check_region[i] ne sweep_region
      if sweep_region gt 0 and sweep_open and sweep_wrong eq 0
        let sweep_last = sweep_region
      end
      if sweep_wrong
        let sweep_open = 0
      end
      let sweep_region = check_region[i]
      let sweep_wrong = 0
    end
    let sweep_wrong = sweep_wrong + wrong
  end
  let i = i + 1
end
if sweep_open and sweep_wrong eq 0
  let sweep_last = sweep_region
end
* Both words alternate, so each step tests one polarity of every bit. The
* margin is one step below the last step at which every capture held.
let margin = 6.0 + 0.1 * (sweep_last - 16 - 1)
if sweep_last lt 17
  let margin = -1
end

* ------------------------------------------------------------------ Gray count
compose gray_time values 6.00n 10.00n 14.00n 18.00n 22.00n 26.00n 30.00n 34.00n 38.00n 42.00n 46.00n 50.00n 54.00n 58.00n 62.00n 66.00n 70.00n 74.00n 78.00n 82.00n 86.00n 90.00n 94.00n 98.00n 102.00n 106.00n 110.00n 114.00n 118.00n 122.00n 126.00n 130.00n 134.00n 138.00n 142.00n 146.00n 150.00n 154.00n 158.00n 162.00n 166.00n 170.00n 174.00n 178.00n 182.00n 186.00n 190.00n 194.00n 198.00n 202.00n 206.00n 210.00n 214.00n 218.00n 222.00n 226.00n 230.00n 234.00n 238.00n 242.00n 246.00n 250.00n 254.00n 258.00n 262.00n 266.00n 270.00n 274.00n 278.00n 282.00n 286.00n 290.00n 294.00n 298.00n
if length(gray_time) ne 74
  let list_bad = 1
end
let gray_bad = 0
let i = 1
while i < length(gray_time)
  let k = floor((gray_time[i] - lead) / dt)
  let kp = floor((gray_time[i - 1] - lead) / dt)
  let step = gcount[k] - gcount[kp] + 8
  let step = step - 8 * floor(step / 8)
  let gray_bad = gray_bad + (abs(step - 1) gt 0.5)
  let i = i + 1
end
let gray_ok = gray_bad eq 0

* ------------------------------------------------------------------ sign map
* at logic clock edge j: signs1 = word A of clock j-3, signs0 = word B of j-4
compose sign_time values 34.37n 42.37n 50.37n 58.37n 66.37n 74.37n 82.37n 90.37n 98.37n 106.37n 114.37n 122.37n 130.37n 138.37n 146.37n 154.37n 162.37n 170.37n 178.37n 186.37n 194.37n 202.37n 210.37n 218.37n 226.37n 234.37n 242.37n 250.37n 258.37n
if length(sign_time) ne 29
  let list_bad = 1
end
compose sign_one values 0 1 0 1 0 0 0 1 0 0 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0
if length(sign_one) ne 29
  let list_bad = 1
end
compose sign_zero values 0 0 0 0 1 0 0 1 0 1 0 1 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
if length(sign_zero) ne 29
  let list_bad = 1
end
let sign_bad = 0
let i = 0
while i < length(sign_time)
  let k = floor(sign_time[i] / dt)
  let got1 = v(signs1)[k] gt half
  let got0 = v(signs0)[k] gt half
  let sign_bad = sign_bad + abs(got1 - sign_one[i]) + abs(got0 - sign_zero[i])
  let i = i + 1
end
let sign_map_ok = sign_bad eq 0

* ------------------------------------------------------------------ reference loss
* last reference edge 262 ns, fourth divider edge after it 276.0 ns
* less lead, reference back at 288 ns
let kquiet = floor(262n / dt)
let quiet = v(ref_lost)[200,kquiet]
let early = mean(quiet gt half) eq 0
let third = v(ref_lost)[floor((273.0n - lead) / dt)] lt half
let fourth = v(ref_lost)[floor((277.0n - lead) / dt)] gt half
let held = v(ref_lost)[floor(287.8n / dt)] gt half
let cleared = v(ref_lost)[floor(289.0n / dt)] lt half
let refloss_ok = early and third and fourth and held and cleared

* ------------------------------------------------------------------ logic clock delay
* reference falling to clk_logic rising at the pins, 9 to 12 ns
let kc0 = floor(9n / dt)
let kc1 = floor(12n / dt)
let tw = time[kc0,kc1]
let nw = length(tw)
let t0 = tw[0,nw-2]
let vc = v(clk_logic)[kc0,kc1]
let chi = vc gt half
let cup = (chi[1,nw-1] - chi[0,nw-2]) gt 0.5
let ca = vc[0,nw-2]
let cb = vc[1,nw-1]
let tclk = mean(cup * (t0 + (half - ca) / (cb - ca + 1 - cup) * dt)) / mean(cup)
let vr = v(ref)[kc0,kc1]
let rhi = vr gt half
let rdown = (rhi[0,nw-2] - rhi[1,nw-1]) gt 0.5
let ra = vr[0,nw-2]
let rb = vr[1,nw-1]
let tref = mean(rdown * (t0 + (half - ra) / (rb - ra + 1 - rdown) * dt)) / mean(rdown)
let clk_delay_ps = 1e12 * (tclk - tref)

* ------------------------------------------------------------------ power
let kp0 = floor(8n / dt)
let kp1 = floor(136n / dt)
let power = -1000 * vsupply * mean(i(vsup)[kp0,kp1])

* A list that did not parse to its full length, or a DTC run without an
* output edge, voids every check.
let probe_bad = $probe_bad
if list_bad or probe_bad
  let errors = 1000
  let margin = -1
  let gray_ok = 0
  let sign_map_ok = 0
end
let lead_ns = lead * 1e9
let lead_ok = (errors eq 0) and (margin ge 0)

echo "retimer_errors = $&errors"
echo "retimer_capture_margin_ns = $&margin"
echo "retimer_div_lead_ns = $&lead_ns"
echo "retimer_lead_ok = $&lead_ok"
echo "refloss_ok = $&refloss_ok"
echo "gray_ok = $&gray_ok"
echo "sign_map_ok = $&sign_map_ok"
echo "retimer_power_mw = $&power"
echo "retimer_clk_delay_ps = $&clk_delay_ps"
let intrinsic_ps = $delay_0 * 1e12
let largest_ps = $delay_largest * 1e12
echo "retimer_dtc_intrinsic_ps = $&intrinsic_ps"
echo "retimer_dtc_largest_code = $largest_code"
echo "retimer_dtc_largest_ps = $&largest_ps"
.endc
.end
