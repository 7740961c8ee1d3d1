ALLOQ code retimer testbench
* -----------------------------------------------------------------------------
* retimer.sp    word capture, Gray count, sign map and reference loss
* -----------------------------------------------------------------------------

* Written by benches/retimer_gen.py, which holds the word and sign patterns.

* ------------------------------------------------------------------ supplies
vsup vdd  0 {vdd}
vld  vddl 0 {vdd}
vss  vss  0 0

* ------------------------------------------------------------------ clocks
* Reference at 250 MHz, high at the start, stopped low after 238 ns and
* back at 264 ns. Divider rises 0.2 ns before each reference rising edge,
* DTC output 0.1 to 0.4 ns after the divider (0.1 ns from the sweep on).
vref_src ref_src 0 pwl(0 0 2.00n 0 2.05n {vdd} 4.00n {vdd} 4.05n 0 6.00n 0 6.05n {vdd} 
+ 8.00n {vdd} 8.05n 0 10.00n 0 10.05n {vdd} 12.00n {vdd} 12.05n 0 14.00n 0 14.05n {vdd} 
+ 16.00n {vdd} 16.05n 0 18.00n 0 18.05n {vdd} 20.00n {vdd} 20.05n 0 22.00n 0 22.05n {vdd} 
+ 24.00n {vdd} 24.05n 0 26.00n 0 26.05n {vdd} 28.00n {vdd} 28.05n 0 30.00n 0 30.05n {vdd} 
+ 32.00n {vdd} 32.05n 0 34.00n 0 34.05n {vdd} 36.00n {vdd} 36.05n 0 38.00n 0 38.05n {vdd} 
+ 40.00n {vdd} 40.05n 0 42.00n 0 42.05n {vdd} 44.00n {vdd} 44.05n 0 46.00n 0 46.05n {vdd} 
+ 48.00n {vdd} 48.05n 0 50.00n 0 50.05n {vdd} 52.00n {vdd} 52.05n 0 54.00n 0 54.05n {vdd} 
+ 56.00n {vdd} 56.05n 0 58.00n 0 58.05n {vdd} 60.00n {vdd} 60.05n 0 62.00n 0 62.05n {vdd} 
+ 64.00n {vdd} 64.05n 0 66.00n 0 66.05n {vdd} 68.00n {vdd} 68.05n 0 70.00n 0 70.05n {vdd} 
+ 72.00n {vdd} 72.05n 0 74.00n 0 74.05n {vdd} 76.00n {vdd} 76.05n 0 78.00n 0 78.05n {vdd} 
+ 80.00n {vdd} 80.05n 0 82.00n 0 82.05n {vdd} 84.00n {vdd} 84.05n 0 86.00n 0 86.05n {vdd} 
+ 88.00n {vdd} 88.05n 0 90.00n 0 90.05n {vdd} 92.00n {vdd} 92.05n 0 94.00n 0 94.05n {vdd} 
+ 96.00n {vdd} 96.05n 0 98.00n 0 98.05n {vdd} 100.00n {vdd} 100.05n 0 102.00n 0 102.05n {vdd} 
+ 104.00n {vdd} 104.05n 0 106.00n 0 106.05n {vdd} 108.00n {vdd} 108.05n 0 110.00n 0 110.05n {vdd} 
+ 112.00n {vdd} 112.05n 0 114.00n 0 114.05n {vdd} 116.00n {vdd} 116.05n 0 118.00n 0 118.05n {vdd} 
+ 120.00n {vdd} 120.05n 0 122.00n 0 122.05n {vdd} 124.00n {vdd} 124.05n 0 126.00n 0 126.05n {vdd} 
+ 128.00n {vdd} 128.05n 0 130.00n 0 130.05n {vdd} 132.00n {vdd} 132.05n 0 134.00n 0 134.05n {vdd} 
+ 136.00n {vdd} 136.05n 0 138.00n 0 138.05n {vdd} 140.00n {vdd} 140.05n 0 142.00n 0 142.05n {vdd} 
+ 144.00n {vdd} 144.05n 0 146.00n 0 146.05n {vdd} 148.00n {vdd} 148.05n 0 150.00n 0 150.05n {vdd} 
+ 152.00n {vdd} 152.05n 0 154.00n 0 154.05n {vdd} 156.00n {vdd} 156.05n 0 158.00n 0 158.05n {vdd} 
+ 160.00n {vdd} 160.05n 0 162.00n 0 162.05n {vdd} 164.00n {vdd} 164.05n 0 166.00n 0 166.05n {vdd} 
+ 168.00n {vdd} 168.05n 0 170.00n 0 170.05n {vdd} 172.00n {vdd} 172.05n 0 174.00n 0 174.05n {vdd} 
+ 176.00n {vdd} 176.05n 0 178.00n 0 178.05n {vdd} 180.00n {vdd} 180.05n 0 182.00n 0 182.05n {vdd} 
+ 184.00n {vdd} 184.05n 0 186.00n 0 186.05n {vdd} 188.00n {vdd} 188.05n 0 190.00n 0 190.05n {vdd} 
+ 192.00n {vdd} 192.05n 0 194.00n 0 194.05n {vdd} 196.00n {vdd} 196.05n 0 198.00n 0 198.05n {vdd} 
+ 200.00n {vdd} 200.05n 0 202.00n 0 202.05n {vdd} 204.00n {vdd} 204.05n 0 206.00n 0 206.05n {vdd} 
+ 208.00n {vdd} 208.05n 0 210.00n 0 210.05n {vdd} 212.00n {vdd} 212.05n 0 214.00n 0 214.05n {vdd} 
+ 216.00n {vdd} 216.05n 0 218.00n 0 218.05n {vdd} 220.00n {vdd} 220.05n 0 222.00n 0 222.05n {vdd} 
+ 224.00n {vdd} 224.05n 0 226.00n 0 226.05n {vdd} 228.00n {vdd} 228.05n 0 230.00n 0 230.05n {vdd} 
+ 232.00n {vdd} 232.05n 0 234.00n 0 234.05n {vdd} 236.00n {vdd} 236.05n 0 238.00n 0 238.05n {vdd} 
+ 264.00n {vdd} 264.05n 0 266.00n 0 266.05n {vdd} 268.00n {vdd} 268.05n 0 270.00n 0 270.05n {vdd} 
+ 272.00n {vdd} 272.05n 0 274.00n 0 274.05n {vdd})
vdiv_src div_src 0 pwl(0 {vdd} 3.80n {vdd} 3.85n 0 4.80n 0 4.85n {vdd} 7.80n {vdd} 7.85n 0 
+ 8.80n 0 8.85n {vdd} 11.80n {vdd} 11.85n 0 12.80n 0 12.85n {vdd} 15.80n {vdd} 15.85n 0 
+ 16.80n 0 16.85n {vdd} 19.80n {vdd} 19.85n 0 20.80n 0 20.85n {vdd} 23.80n {vdd} 23.85n 0 
+ 24.80n 0 24.85n {vdd} 27.80n {vdd} 27.85n 0 28.80n 0 28.85n {vdd} 31.80n {vdd} 31.85n 0 
+ 32.80n 0 32.85n {vdd} 35.80n {vdd} 35.85n 0 36.80n 0 36.85n {vdd} 39.80n {vdd} 39.85n 0 
+ 40.80n 0 40.85n {vdd} 43.80n {vdd} 43.85n 0 44.80n 0 44.85n {vdd} 47.80n {vdd} 47.85n 0 
+ 48.80n 0 48.85n {vdd} 51.80n {vdd} 51.85n 0 52.80n 0 52.85n {vdd} 55.80n {vdd} 55.85n 0 
+ 56.80n 0 56.85n {vdd} 59.80n {vdd} 59.85n 0 60.80n 0 60.85n {vdd} 63.80n {vdd} 63.85n 0 
+ 64.80n 0 64.85n {vdd} 67.80n {vdd} 67.85n 0 68.80n 0 68.85n {vdd} 71.80n {vdd} 71.85n 0 
+ 72.80n 0 72.85n {vdd} 75.80n {vdd} 75.85n 0 76.80n 0 76.85n {vdd} 79.80n {vdd} 79.85n 0 
+ 80.80n 0 80.85n {vdd} 83.80n {vdd} 83.85n 0 84.80n 0 84.85n {vdd} 87.80n {vdd} 87.85n 0 
+ 88.80n 0 88.85n {vdd} 91.80n {vdd} 91.85n 0 92.80n 0 92.85n {vdd} 95.80n {vdd} 95.85n 0 
+ 96.80n 0 96.85n {vdd} 99.80n {vdd} 99.85n 0 100.80n 0 100.85n {vdd} 103.80n {vdd} 103.85n 0 
+ 104.80n 0 104.85n {vdd} 107.80n {vdd} 107.85n 0 108.80n 0 108.85n {vdd} 111.80n {vdd} 111.85n 0 
+ 112.80n 0 112.85n {vdd} 115.80n {vdd} 115.85n 0 116.80n 0 116.85n {vdd} 119.80n {vdd} 119.85n 0 
+ 120.80n 0 120.85n {vdd} 123.80n {vdd} 123.85n 0 124.80n 0 124.85n {vdd} 127.80n {vdd} 127.85n 0 
+ 128.80n 0 128.85n {vdd} 131.80n {vdd} 131.85n 0 132.80n 0 132.85n {vdd} 135.80n {vdd} 135.85n 0 
+ 136.80n 0 136.85n {vdd} 139.80n {vdd} 139.85n 0 140.80n 0 140.85n {vdd} 143.80n {vdd} 143.85n 0 
+ 144.80n 0 144.85n {vdd} 147.80n {vdd} 147.85n 0 148.80n 0 148.85n {vdd} 151.80n {vdd} 151.85n 0 
+ 152.80n 0 152.85n {vdd} 155.80n {vdd} 155.85n 0 156.80n 0 156.85n {vdd} 159.80n {vdd} 159.85n 0 
+ 160.80n 0 160.85n {vdd} 163.80n {vdd} 163.85n 0 164.80n 0 164.85n {vdd} 167.80n {vdd} 167.85n 0 
+ 168.80n 0 168.85n {vdd} 171.80n {vdd} 171.85n 0 172.80n 0 172.85n {vdd} 175.80n {vdd} 175.85n 0 
+ 176.80n 0 176.85n {vdd} 179.80n {vdd} 179.85n 0 180.80n 0 180.85n {vdd} 183.80n {vdd} 183.85n 0 
+ 184.80n 0 184.85n {vdd} 187.80n {vdd} 187.85n 0 188.80n 0 188.85n {vdd} 191.80n {vdd} 191.85n 0 
+ 192.80n 0 192.85n {vdd} 195.80n {vdd} 195.85n 0 196.80n 0 196.85n {vdd} 199.80n {vdd} 199.85n 0 
+ 200.80n 0 200.85n {vdd} 203.80n {vdd} 203.85n 0 204.80n 0 204.85n {vdd} 207.80n {vdd} 207.85n 0 
+ 208.80n 0 208.85n {vdd} 211.80n {vdd} 211.85n 0 212.80n 0 212.85n {vdd} 215.80n {vdd} 215.85n 0 
+ 216.80n 0 216.85n {vdd} 219.80n {vdd} 219.85n 0 220.80n 0 220.85n {vdd} 223.80n {vdd} 223.85n 0 
+ 224.80n 0 224.85n {vdd} 227.80n {vdd} 227.85n 0 228.80n 0 228.85n {vdd} 231.80n {vdd} 231.85n 0 
+ 232.80n 0 232.85n {vdd} 235.80n {vdd} 235.85n 0 236.80n 0 236.85n {vdd} 239.80n {vdd} 239.85n 0 
+ 240.80n 0 240.85n {vdd} 243.80n {vdd} 243.85n 0 244.80n 0 244.85n {vdd} 247.80n {vdd} 247.85n 0 
+ 248.80n 0 248.85n {vdd} 251.80n {vdd} 251.85n 0 252.80n 0 252.85n {vdd} 255.80n {vdd} 255.85n 0 
+ 256.80n 0 256.85n {vdd} 259.80n {vdd} 259.85n 0 260.80n 0 260.85n {vdd} 263.80n {vdd} 263.85n 0 
+ 264.80n 0 264.85n {vdd} 267.80n {vdd} 267.85n 0 268.80n 0 268.85n {vdd} 271.80n {vdd} 271.85n 0 
+ 272.80n 0 272.85n {vdd})
vdtc_src dtc_src 0 pwl(0 {vdd} 4.00n {vdd} 4.05n 0 5.00n 0 5.05n {vdd} 8.10n {vdd} 8.15n 0 
+ 9.10n 0 9.15n {vdd} 12.20n {vdd} 12.25n 0 13.20n 0 13.25n {vdd} 15.90n {vdd} 15.95n 0 
+ 16.90n 0 16.95n {vdd} 20.00n {vdd} 20.05n 0 21.00n 0 21.05n {vdd} 24.10n {vdd} 24.15n 0 
+ 25.10n 0 25.15n {vdd} 28.20n {vdd} 28.25n 0 29.20n 0 29.25n {vdd} 31.90n {vdd} 31.95n 0 
+ 32.90n 0 32.95n {vdd} 36.00n {vdd} 36.05n 0 37.00n 0 37.05n {vdd} 40.10n {vdd} 40.15n 0 
+ 41.10n 0 41.15n {vdd} 44.20n {vdd} 44.25n 0 45.20n 0 45.25n {vdd} 47.90n {vdd} 47.95n 0 
+ 48.90n 0 48.95n {vdd} 52.00n {vdd} 52.05n 0 53.00n 0 53.05n {vdd} 56.10n {vdd} 56.15n 0 
+ 57.10n 0 57.15n {vdd} 60.20n {vdd} 60.25n 0 61.20n 0 61.25n {vdd} 63.90n {vdd} 63.95n 0 
+ 64.90n 0 64.95n {vdd} 68.00n {vdd} 68.05n 0 69.00n 0 69.05n {vdd} 72.10n {vdd} 72.15n 0 
+ 73.10n 0 73.15n {vdd} 76.20n {vdd} 76.25n 0 77.20n 0 77.25n {vdd} 79.90n {vdd} 79.95n 0 
+ 80.90n 0 80.95n {vdd} 84.00n {vdd} 84.05n 0 85.00n 0 85.05n {vdd} 88.10n {vdd} 88.15n 0 
+ 89.10n 0 89.15n {vdd} 92.20n {vdd} 92.25n 0 93.20n 0 93.25n {vdd} 95.90n {vdd} 95.95n 0 
+ 96.90n 0 96.95n {vdd} 100.00n {vdd} 100.05n 0 101.00n 0 101.05n {vdd} 104.10n {vdd} 104.15n 0 
+ 105.10n 0 105.15n {vdd} 108.20n {vdd} 108.25n 0 109.20n 0 109.25n {vdd} 111.90n {vdd} 111.95n 0 
+ 112.90n 0 112.95n {vdd} 116.00n {vdd} 116.05n 0 117.00n 0 117.05n {vdd} 120.10n {vdd} 120.15n 0 
+ 121.10n 0 121.15n {vdd} 124.20n {vdd} 124.25n 0 125.20n 0 125.25n {vdd} 127.90n {vdd} 127.95n 0 
+ 128.90n 0 128.95n {vdd} 131.90n {vdd} 131.95n 0 132.90n 0 132.95n {vdd} 135.90n {vdd} 135.95n 0 
+ 136.90n 0 136.95n {vdd} 139.90n {vdd} 139.95n 0 140.90n 0 140.95n {vdd} 143.90n {vdd} 143.95n 0 
+ 144.90n 0 144.95n {vdd} 147.90n {vdd} 147.95n 0 148.90n 0 148.95n {vdd} 151.90n {vdd} 151.95n 0 
+ 152.90n 0 152.95n {vdd} 155.90n {vdd} 155.95n 0 156.90n 0 156.95n {vdd} 159.90n {vdd} 159.95n 0 
+ 160.90n 0 160.95n {vdd} 163.90n {vdd} 163.95n 0 164.90n 0 164.95n {vdd} 167.90n {vdd} 167.95n 0 
+ 168.90n 0 168.95n {vdd} 171.90n {vdd} 171.95n 0 172.90n 0 172.95n {vdd} 175.90n {vdd} 175.95n 0 
+ 176.90n 0 176.95n {vdd} 179.90n {vdd} 179.95n 0 180.90n 0 180.95n {vdd} 183.90n {vdd} 183.95n 0 
+ 184.90n 0 184.95n {vdd} 187.90n {vdd} 187.95n 0 188.90n 0 188.95n {vdd} 191.90n {vdd} 191.95n 0 
+ 192.90n 0 192.95n {vdd} 195.90n {vdd} 195.95n 0 196.90n 0 196.95n {vdd} 199.90n {vdd} 199.95n 0 
+ 200.90n 0 200.95n {vdd} 203.90n {vdd} 203.95n 0 204.90n 0 204.95n {vdd} 207.90n {vdd} 207.95n 0 
+ 208.90n 0 208.95n {vdd} 211.90n {vdd} 211.95n 0 212.90n 0 212.95n {vdd} 215.90n {vdd} 215.95n 0 
+ 216.90n 0 216.95n {vdd} 219.90n {vdd} 219.95n 0 220.90n 0 220.95n {vdd} 223.90n {vdd} 223.95n 0 
+ 224.90n 0 224.95n {vdd} 227.90n {vdd} 227.95n 0 228.90n 0 228.95n {vdd} 231.90n {vdd} 231.95n 0 
+ 232.90n 0 232.95n {vdd} 235.90n {vdd} 235.95n 0 236.90n 0 236.95n {vdd} 239.90n {vdd} 239.95n 0 
+ 240.90n 0 240.95n {vdd} 243.90n {vdd} 243.95n 0 244.90n 0 244.95n {vdd} 247.90n {vdd} 247.95n 0 
+ 248.90n 0 248.95n {vdd} 251.90n {vdd} 251.95n 0 252.90n 0 252.95n {vdd} 255.90n {vdd} 255.95n 0 
+ 256.90n 0 256.95n {vdd} 259.90n {vdd} 259.95n 0 260.90n 0 260.95n {vdd} 263.90n {vdd} 263.95n 0 
+ 264.90n 0 264.95n {vdd} 267.90n {vdd} 267.95n 0 268.90n 0 268.95n {vdd} 271.90n {vdd} 271.95n 0 
+ 272.90n 0 272.95n {vdd})
xref_drv ref    ref_src vddl vss sg13g2_inv_2
xdiv_drv div    div_src vddl vss sg13g2_inv_2
xdtc_drv dtcout dtc_src vddl vss sg13g2_inv_2

* ------------------------------------------------------------------ words and sign
* Words change 1.37 ns after the reference source falls, which is 1.0 ns
* after clk_logic rises at tt. From logic clock 16 on, word A changes
* 50 ps later on every clock to find the capture margin.
vwords23_src words23_src 0 pwl(0 {vdd} 43.37n {vdd} 43.42n 0 51.37n 0 51.42n {vdd} 
+ 67.37n {vdd} 67.42n 0 75.37n 0 75.42n {vdd} 83.37n {vdd} 83.42n 0 91.37n 0 91.42n {vdd} 
+ 99.37n {vdd} 99.42n 0 107.37n 0 107.42n {vdd} 123.37n {vdd} 123.42n 0 131.37n 0 131.42n {vdd} 
+ 139.42n {vdd} 139.47n 0 147.47n 0 147.52n {vdd} 155.52n {vdd} 155.57n 0 163.57n 0 163.62n {vdd} 
+ 171.62n {vdd} 171.67n 0 179.67n 0 179.72n {vdd} 187.72n {vdd} 187.77n 0 195.77n 0 195.82n {vdd} 
+ 203.82n {vdd} 203.87n 0 211.87n 0 211.92n {vdd} 219.92n {vdd} 219.97n 0 227.97n 0 228.02n {vdd})
xwords23_drv words23 words23_src vddl vss sg13g2_inv_1
vwords22_src words22_src 0 pwl(0 0 19.37n 0 19.42n {vdd} 75.37n {vdd} 75.42n 0 83.37n 0 83.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 99.37n 0 99.42n {vdd} 131.37n {vdd} 131.42n 0 139.42n 0 139.47n {vdd} 
+ 147.47n {vdd} 147.52n 0 155.52n 0 155.57n {vdd} 163.57n {vdd} 163.62n 0 171.62n 0 171.67n {vdd} 
+ 179.67n {vdd} 179.72n 0 187.72n 0 187.77n {vdd} 195.77n {vdd} 195.82n 0 203.82n 0 203.87n {vdd} 
+ 211.87n {vdd} 211.92n 0 219.92n 0 219.97n {vdd} 227.97n {vdd} 228.02n 0)
xwords22_drv words22 words22_src vddl vss sg13g2_inv_1
vwords21_src words21_src 0 pwl(0 {vdd} 43.37n {vdd} 43.42n 0 51.37n 0 51.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 107.37n 0 107.42n {vdd} 115.37n {vdd} 115.42n 0 131.37n 0 131.42n {vdd} 
+ 139.42n {vdd} 139.47n 0 147.47n 0 147.52n {vdd} 155.52n {vdd} 155.57n 0 163.57n 0 163.62n {vdd} 
+ 171.62n {vdd} 171.67n 0 179.67n 0 179.72n {vdd} 187.72n {vdd} 187.77n 0 195.77n 0 195.82n {vdd} 
+ 203.82n {vdd} 203.87n 0 211.87n 0 211.92n {vdd} 219.92n {vdd} 219.97n 0 227.97n 0 228.02n {vdd})
xwords21_drv words21 words21_src vddl vss sg13g2_inv_1
vwords20_src words20_src 0 pwl(0 {vdd} 27.37n {vdd} 27.42n 0 35.37n 0 35.42n {vdd} 
+ 43.37n {vdd} 43.42n 0 59.37n 0 59.42n {vdd} 67.37n {vdd} 67.42n 0 75.37n 0 75.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 115.37n 0 115.42n {vdd} 131.37n {vdd} 131.42n 0 139.42n 0 139.47n {vdd} 
+ 147.47n {vdd} 147.52n 0 155.52n 0 155.57n {vdd} 163.57n {vdd} 163.62n 0 171.62n 0 171.67n {vdd} 
+ 179.67n {vdd} 179.72n 0 187.72n 0 187.77n {vdd} 195.77n {vdd} 195.82n 0 203.82n 0 203.87n {vdd} 
+ 211.87n {vdd} 211.92n 0 219.92n 0 219.97n {vdd} 227.97n {vdd} 228.02n 0)
xwords20_drv words20 words20_src vddl vss sg13g2_inv_1
vwords19_src words19_src 0 pwl(0 {vdd} 19.37n {vdd} 19.42n 0 43.37n 0 43.42n {vdd} 
+ 59.37n {vdd} 59.42n 0 67.37n 0 67.42n {vdd} 75.37n {vdd} 75.42n 0 83.37n 0 83.42n {vdd} 
+ 99.37n {vdd} 99.42n 0 107.37n 0 107.42n {vdd} 123.37n {vdd} 123.42n 0 131.37n 0 131.42n {vdd} 
+ 139.42n {vdd} 139.47n 0 147.47n 0 147.52n {vdd} 155.52n {vdd} 155.57n 0 163.57n 0 163.62n {vdd} 
+ 171.62n {vdd} 171.67n 0 179.67n 0 179.72n {vdd} 187.72n {vdd} 187.77n 0 195.77n 0 195.82n {vdd} 
+ 203.82n {vdd} 203.87n 0 211.87n 0 211.92n {vdd} 219.92n {vdd} 219.97n 0 227.97n 0 228.02n {vdd})
xwords19_drv words19 words19_src vddl vss sg13g2_inv_1
vwords18_src words18_src 0 pwl(0 0 19.37n 0 19.42n {vdd} 27.37n {vdd} 27.42n 0 43.37n 0 43.42n {vdd} 
+ 59.37n {vdd} 59.42n 0 99.37n 0 99.42n {vdd} 107.37n {vdd} 107.42n 0 123.37n 0 123.42n {vdd} 
+ 131.37n {vdd} 131.42n 0 139.42n 0 139.47n {vdd} 147.47n {vdd} 147.52n 0 155.52n 0 155.57n {vdd} 
+ 163.57n {vdd} 163.62n 0 171.62n 0 171.67n {vdd} 179.67n {vdd} 179.72n 0 187.72n 0 187.77n {vdd} 
+ 195.77n {vdd} 195.82n 0 203.82n 0 203.87n {vdd} 211.87n {vdd} 211.92n 0 219.92n 0 219.97n {vdd} 
+ 227.97n {vdd} 228.02n 0)
xwords18_drv words18 words18_src vddl vss sg13g2_inv_1
vwords17_src words17_src 0 pwl(0 0 51.37n 0 51.42n {vdd} 59.37n {vdd} 59.42n 0 75.37n 0 75.42n {vdd} 
+ 83.37n {vdd} 83.42n 0 131.37n 0 131.42n {vdd} 139.42n {vdd} 139.47n 0 147.47n 0 147.52n {vdd} 
+ 155.52n {vdd} 155.57n 0 163.57n 0 163.62n {vdd} 171.62n {vdd} 171.67n 0 179.67n 0 179.72n {vdd} 
+ 187.72n {vdd} 187.77n 0 195.77n 0 195.82n {vdd} 203.82n {vdd} 203.87n 0 211.87n 0 211.92n {vdd} 
+ 219.92n {vdd} 219.97n 0 227.97n 0 228.02n {vdd})
xwords17_drv words17 words17_src vddl vss sg13g2_inv_1
vwords16_src words16_src 0 pwl(0 {vdd} 11.37n {vdd} 11.42n 0 27.37n 0 27.42n {vdd} 
+ 35.37n {vdd} 35.42n 0 43.37n 0 43.42n {vdd} 51.37n {vdd} 51.42n 0 75.37n 0 75.42n {vdd} 
+ 83.37n {vdd} 83.42n 0 91.37n 0 91.42n {vdd} 107.37n {vdd} 107.42n 0 115.37n 0 115.42n {vdd} 
+ 131.37n {vdd} 131.42n 0 139.42n 0 139.47n {vdd} 147.47n {vdd} 147.52n 0 155.52n 0 155.57n {vdd} 
+ 163.57n {vdd} 163.62n 0 171.62n 0 171.67n {vdd} 179.67n {vdd} 179.72n 0 187.72n 0 187.77n {vdd} 
+ 195.77n {vdd} 195.82n 0 203.82n 0 203.87n {vdd} 211.87n {vdd} 211.92n 0 219.92n 0 219.97n {vdd} 
+ 227.97n {vdd} 228.02n 0)
xwords16_drv words16 words16_src vddl vss sg13g2_inv_1
vwords15_src words15_src 0 pwl(0 {vdd} 27.37n {vdd} 27.42n 0 51.37n 0 51.42n {vdd} 
+ 83.37n {vdd} 83.42n 0 99.37n 0 99.42n {vdd} 123.37n {vdd} 123.42n 0 131.37n 0 131.42n {vdd} 
+ 139.42n {vdd} 139.47n 0 147.47n 0 147.52n {vdd} 155.52n {vdd} 155.57n 0 163.57n 0 163.62n {vdd} 
+ 171.62n {vdd} 171.67n 0 179.67n 0 179.72n {vdd} 187.72n {vdd} 187.77n 0 195.77n 0 195.82n {vdd} 
+ 203.82n {vdd} 203.87n 0 211.87n 0 211.92n {vdd} 219.92n {vdd} 219.97n 0 227.97n 0 228.02n {vdd})
xwords15_drv words15 words15_src vddl vss sg13g2_inv_1
vwords14_src words14_src 0 pwl(0 {vdd} 11.37n {vdd} 11.42n 0 19.37n 0 19.42n {vdd} 
+ 27.37n {vdd} 27.42n 0 51.37n 0 51.42n {vdd} 75.37n {vdd} 75.42n 0 83.37n 0 83.42n {vdd} 
+ 115.37n {vdd} 115.42n 0 123.37n 0 123.42n {vdd} 131.37n {vdd} 131.42n 0 139.42n 0 139.47n {vdd} 
+ 147.47n {vdd} 147.52n 0 155.52n 0 155.57n {vdd} 163.57n {vdd} 163.62n 0 171.62n 0 171.67n {vdd} 
+ 179.67n {vdd} 179.72n 0 187.72n 0 187.77n {vdd} 195.77n {vdd} 195.82n 0 203.82n 0 203.87n {vdd} 
+ 211.87n {vdd} 211.92n 0 219.92n 0 219.97n {vdd} 227.97n {vdd} 228.02n 0)
xwords14_drv words14 words14_src vddl vss sg13g2_inv_1
vwords13_src words13_src 0 pwl(0 0 19.37n 0 19.42n {vdd} 67.37n {vdd} 67.42n 0 99.37n 0 99.42n {vdd} 
+ 115.37n {vdd} 115.42n 0 131.37n 0 131.42n {vdd} 139.42n {vdd} 139.47n 0 147.47n 0 147.52n {vdd} 
+ 155.52n {vdd} 155.57n 0 163.57n 0 163.62n {vdd} 171.62n {vdd} 171.67n 0 179.67n 0 179.72n {vdd} 
+ 187.72n {vdd} 187.77n 0 195.77n 0 195.82n {vdd} 203.82n {vdd} 203.87n 0 211.87n 0 211.92n {vdd} 
+ 219.92n {vdd} 219.97n 0 227.97n 0 228.02n {vdd})
xwords13_drv words13 words13_src vddl vss sg13g2_inv_1
vwords12_src words12_src 0 pwl(0 {vdd} 35.37n {vdd} 35.42n 0 43.37n 0 43.42n {vdd} 
+ 59.37n {vdd} 59.42n 0 67.37n 0 67.42n {vdd} 75.37n {vdd} 75.42n 0 83.37n 0 83.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 99.37n 0 99.42n {vdd} 131.37n {vdd} 131.42n 0 139.42n 0 139.47n {vdd} 
+ 147.47n {vdd} 147.52n 0 155.52n 0 155.57n {vdd} 163.57n {vdd} 163.62n 0 171.62n 0 171.67n {vdd} 
+ 179.67n {vdd} 179.72n 0 187.72n 0 187.77n {vdd} 195.77n {vdd} 195.82n 0 203.82n 0 203.87n {vdd} 
+ 211.87n {vdd} 211.92n 0 219.92n 0 219.97n {vdd} 227.97n {vdd} 228.02n 0)
xwords12_drv words12 words12_src vddl vss sg13g2_inv_1
vwords11_src words11_src 0 pwl(0 {vdd} 19.37n {vdd} 19.42n 0 27.37n 0 27.42n {vdd} 
+ 67.37n {vdd} 67.42n 0 75.37n 0 75.42n {vdd} 83.37n {vdd} 83.42n 0 99.37n 0 99.42n {vdd} 
+ 115.37n {vdd} 115.42n 0 131.37n 0 131.42n {vdd} 179.37n {vdd} 179.42n 0 195.37n 0 195.42n {vdd} 
+ 203.37n {vdd} 203.42n 0 219.37n 0 219.42n {vdd})
xwords11_drv words11 words11_src vddl vss sg13g2_inv_1
vwords10_src words10_src 0 pwl(0 0 11.37n 0 11.42n {vdd} 27.37n {vdd} 27.42n 0 35.37n 0 35.42n {vdd} 
+ 59.37n {vdd} 59.42n 0 67.37n 0 67.42n {vdd} 99.37n {vdd} 99.42n 0 115.37n 0 115.42n {vdd} 
+ 131.37n {vdd} 131.42n 0 147.37n 0 147.42n {vdd} 171.37n {vdd} 171.42n 0 179.37n 0 179.42n {vdd} 
+ 195.37n {vdd} 195.42n 0 203.37n 0 203.42n {vdd} 227.37n {vdd} 227.42n 0)
xwords10_drv words10 words10_src vddl vss sg13g2_inv_1
vwords9_src words9_src 0 pwl(0 {vdd} 27.37n {vdd} 27.42n 0 43.37n 0 43.42n {vdd} 
+ 59.37n {vdd} 59.42n 0 75.37n 0 75.42n {vdd} 99.37n {vdd} 99.42n 0 115.37n 0 115.42n {vdd} 
+ 123.37n {vdd} 123.42n 0 139.37n 0 139.42n {vdd} 147.37n {vdd} 147.42n 0 171.37n 0 171.42n {vdd} 
+ 187.37n {vdd} 187.42n 0 219.37n 0 219.42n {vdd} 227.37n {vdd} 227.42n 0)
xwords9_drv words9 words9_src vddl vss sg13g2_inv_1
vwords8_src words8_src 0 pwl(0 0 11.37n 0 11.42n {vdd} 19.37n {vdd} 19.42n 0 43.37n 0 43.42n {vdd} 
+ 51.37n {vdd} 51.42n 0 67.37n 0 67.42n {vdd} 75.37n {vdd} 75.42n 0 83.37n 0 83.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 107.37n 0 107.42n {vdd} 115.37n {vdd} 115.42n 0 139.37n 0 139.42n {vdd} 
+ 147.37n {vdd} 147.42n 0 155.37n 0 155.42n {vdd} 163.37n {vdd} 163.42n 0 171.37n 0 171.42n {vdd} 
+ 203.37n {vdd} 203.42n 0 219.37n 0 219.42n {vdd} 227.37n {vdd} 227.42n 0)
xwords8_drv words8 words8_src vddl vss sg13g2_inv_1
vwords7_src words7_src 0 pwl(0 {vdd} 11.37n {vdd} 11.42n 0 27.37n 0 27.42n {vdd} 
+ 51.37n {vdd} 51.42n 0 59.37n 0 59.42n {vdd} 75.37n {vdd} 75.42n 0 107.37n 0 107.42n {vdd} 
+ 115.37n {vdd} 115.42n 0 147.37n 0 147.42n {vdd} 155.37n {vdd} 155.42n 0 171.37n 0 171.42n {vdd} 
+ 179.37n {vdd} 179.42n 0)
xwords7_drv words7 words7_src vddl vss sg13g2_inv_1
vwords6_src words6_src 0 pwl(0 {vdd} 11.37n {vdd} 11.42n 0 19.37n 0 19.42n {vdd} 
+ 27.37n {vdd} 27.42n 0 75.37n 0 75.42n {vdd} 107.37n {vdd} 107.42n 0 131.37n 0 131.42n {vdd} 
+ 147.37n {vdd} 147.42n 0 155.37n 0 155.42n {vdd} 163.37n {vdd} 163.42n 0 179.37n 0 179.42n {vdd} 
+ 195.37n {vdd} 195.42n 0 211.37n 0 211.42n {vdd} 227.37n {vdd} 227.42n 0)
xwords6_drv words6 words6_src vddl vss sg13g2_inv_1
vwords5_src words5_src 0 pwl(0 0 11.37n 0 11.42n {vdd} 19.37n {vdd} 19.42n 0 27.37n 0 27.42n {vdd} 
+ 35.37n {vdd} 35.42n 0 51.37n 0 51.42n {vdd} 67.37n {vdd} 67.42n 0 75.37n 0 75.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 131.37n 0 131.42n {vdd} 155.37n {vdd} 155.42n 0 171.37n 0 171.42n {vdd} 
+ 203.37n {vdd} 203.42n 0 227.37n 0 227.42n {vdd})
xwords5_drv words5 words5_src vddl vss sg13g2_inv_1
vwords4_src words4_src 0 pwl(0 0 11.37n 0 11.42n {vdd} 19.37n {vdd} 19.42n 0 35.37n 0 35.42n {vdd} 
+ 43.37n {vdd} 43.42n 0 51.37n 0 51.42n {vdd} 59.37n {vdd} 59.42n 0 75.37n 0 75.42n {vdd} 
+ 99.37n {vdd} 99.42n 0 107.37n 0 107.42n {vdd} 115.37n {vdd} 115.42n 0 163.37n 0 163.42n {vdd} 
+ 171.37n {vdd} 171.42n 0 187.37n 0 187.42n {vdd} 203.37n {vdd} 203.42n 0 211.37n 0 211.42n {vdd} 
+ 219.37n {vdd} 219.42n 0 227.37n 0 227.42n {vdd})
xwords4_drv words4 words4_src vddl vss sg13g2_inv_1
vwords3_src words3_src 0 pwl(0 {vdd} 27.37n {vdd} 27.42n 0 35.37n 0 35.42n {vdd} 
+ 43.37n {vdd} 43.42n 0 51.37n 0 51.42n {vdd} 59.37n {vdd} 59.42n 0 67.37n 0 67.42n {vdd} 
+ 99.37n {vdd} 99.42n 0 107.37n 0 107.42n {vdd} 147.37n {vdd} 147.42n 0 171.37n 0 171.42n {vdd} 
+ 179.37n {vdd} 179.42n 0 187.37n 0 187.42n {vdd} 195.37n {vdd} 195.42n 0 211.37n 0 211.42n {vdd} 
+ 219.37n {vdd} 219.42n 0)
xwords3_drv words3 words3_src vddl vss sg13g2_inv_1
vwords2_src words2_src 0 pwl(0 0 11.37n 0 11.42n {vdd} 19.37n {vdd} 19.42n 0 27.37n 0 27.42n {vdd} 
+ 35.37n {vdd} 35.42n 0 59.37n 0 59.42n {vdd} 67.37n {vdd} 67.42n 0 75.37n 0 75.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 99.37n 0 99.42n {vdd} 107.37n {vdd} 107.42n 0 115.37n 0 115.42n {vdd} 
+ 123.37n {vdd} 123.42n 0 147.37n 0 147.42n {vdd} 155.37n {vdd} 155.42n 0 163.37n 0 163.42n {vdd} 
+ 179.37n {vdd} 179.42n 0 187.37n 0 187.42n {vdd} 195.37n {vdd} 195.42n 0 203.37n 0 203.42n {vdd} 
+ 211.37n {vdd} 211.42n 0 227.37n 0 227.42n {vdd})
xwords2_drv words2 words2_src vddl vss sg13g2_inv_1
vwords1_src words1_src 0 pwl(0 {vdd} 19.37n {vdd} 19.42n 0 27.37n 0 27.42n {vdd} 
+ 43.37n {vdd} 43.42n 0 51.37n 0 51.42n {vdd} 59.37n {vdd} 59.42n 0 75.37n 0 75.42n {vdd} 
+ 115.37n {vdd} 115.42n 0 123.37n 0 123.42n {vdd} 131.37n {vdd} 131.42n 0 139.37n 0 139.42n {vdd} 
+ 179.37n {vdd} 179.42n 0 195.37n 0 195.42n {vdd} 211.37n {vdd} 211.42n 0)
xwords1_drv words1 words1_src vddl vss sg13g2_inv_1
vwords0_src words0_src 0 pwl(0 {vdd} 19.37n {vdd} 19.42n 0 27.37n 0 27.42n {vdd} 
+ 35.37n {vdd} 35.42n 0 43.37n 0 43.42n {vdd} 67.37n {vdd} 67.42n 0 75.37n 0 75.42n {vdd} 
+ 91.37n {vdd} 91.42n 0 147.37n 0 147.42n {vdd} 163.37n {vdd} 163.42n 0 171.37n 0 171.42n {vdd} 
+ 195.37n {vdd} 195.42n 0 211.37n 0 211.42n {vdd} 219.37n {vdd} 219.42n 0 227.37n 0 227.42n {vdd})
xwords0_drv words0 words0_src vddl vss sg13g2_inv_1
* sign changes 1 ns after each reference rising edge
vsign_src sign_src 0 pwl(0 {vdd} 9.00n {vdd} 9.05n 0 29.00n 0 29.05n {vdd} 33.00n {vdd} 33.05n 0 
+ 41.00n 0 41.05n {vdd} 49.00n {vdd} 49.05n 0 53.00n 0 53.05n {vdd} 61.00n {vdd} 61.05n 0 
+ 65.00n 0 65.05n {vdd} 73.00n {vdd} 73.05n 0 85.00n 0 85.05n {vdd} 93.00n {vdd} 93.05n 0 
+ 105.00n 0 105.05n {vdd} 109.00n {vdd} 109.05n 0 129.00n 0 129.05n {vdd} 161.00n {vdd} 161.05n 0 
+ 165.00n 0 165.05n {vdd} 169.00n {vdd} 169.05n 0 177.00n 0 177.05n {vdd} 185.00n {vdd} 185.05n 0 
+ 197.00n 0 197.05n {vdd} 205.00n {vdd} 205.05n 0 225.00n 0 225.05n {vdd} 229.00n {vdd} 229.05n 0 
+ 237.00n 0 237.05n {vdd} 253.00n {vdd} 253.05n 0 257.00n 0 257.05n {vdd} 265.00n {vdd} 265.05n 0 
+ 269.00n 0 269.05n {vdd})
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

* ------------------------------------------------------------------ loads
* Kit inverters stand in for the mmd, DTC and bridge inputs.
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

.control
set num_threads=1
tran 20p 276n 0 50p
linearize v(vdd) i(vsup) v(ref) v(ref_lost) v(clk_logic) v(p2) v(p1) v(p0) v(code0) v(code1)
+ v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(gray2) v(gray1) v(gray0) v(signs1) v(signs0)
let dt = 20p
let vsupply = mean(v(vdd))
let half = vsupply / 2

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
* 2 ns after each divider edge; region 0 is the main pattern, region j the
* sweep clock j, 1 a sweep word B (not counted)
compose check_time values 5.80n 9.80n 13.80n 17.80n 21.80n 25.80n 29.80n 33.80n 37.80n 41.80n 45.80n 49.80n 53.80n 57.80n 61.80n 65.80n 69.80n 73.80n 77.80n 81.80n 85.80n 89.80n 93.80n 97.80n 101.80n 105.80n 109.80n 113.80n 117.80n 121.80n 125.80n 129.80n 133.80n 137.80n 141.80n 145.80n 149.80n 153.80n 157.80n 161.80n 165.80n 169.80n 173.80n 177.80n 181.80n 185.80n 189.80n 193.80n 197.80n 201.80n 205.80n 209.80n 213.80n 217.80n 221.80n 225.80n 229.80n 233.80n
compose check_word values 6242 6452 6262 5312 5296 7607 5612 7000 5373 5989 7980 5246 5392 5572 5361 7002 7538 7799 6343 5504 7290 7296 7019 7589 8096 7097 5488 6757 5734 7667 7850 8181 6485 7063 7850 6293 6485 5976 7850 5820 6485 6121 7850 6224 6485 7326 7850 7810 6485 6861 7850 8185 6485 8102 7850 5311 6485 7114
compose check_region values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 16 1 17 1 18 1 19 1 20 1 21 1 22 1 23 1 24 1 25 1 26 1 27 1 28 1
let errors = 0
let sweep_last = -1
let sweep_open = 1
let i = 0
while i < length(check_time)
  let k = floor(check_time[i] / dt)
  let wrong = abs(captured[k] - check_word[i]) gt 0.5
  if check_region[i] eq 0
    let errors = errors + wrong
  end
  if check_region[i] gt 1
    if wrong
      let sweep_open = 0
    end
    if sweep_open
      let sweep_last = check_region[i]
    end
  end
  let i = i + 1
end
* a list that did not parse to its full length voids the check
if length(check_word) ne 58 or length(check_region) ne 58
  let errors = 1000
  let sweep_last = -1
end
* Word A alternates, so each step tests one polarity of p0 and the code.
* The margin is the last step at which both polarities had passed.
let margin = 0.05 * (sweep_last - 16 - 1)
if sweep_last lt 17
  let margin = -1
end

* ------------------------------------------------------------------ Gray count
compose gray_time values 5.80n 9.80n 13.80n 17.80n 21.80n 25.80n 29.80n 33.80n 37.80n 41.80n 45.80n 49.80n 53.80n 57.80n 61.80n 65.80n 69.80n 73.80n 77.80n 81.80n 85.80n 89.80n 93.80n 97.80n 101.80n 105.80n 109.80n 113.80n 117.80n 121.80n 125.80n 129.80n 133.80n 137.80n 141.80n 145.80n 149.80n 153.80n 157.80n 161.80n 165.80n 169.80n 173.80n 177.80n 181.80n 185.80n 189.80n 193.80n 197.80n 201.80n 205.80n 209.80n 213.80n 217.80n 221.80n 225.80n 229.80n 233.80n 237.80n 241.80n 245.80n 249.80n 253.80n 257.80n 261.80n 265.80n 269.80n 273.80n
let gray_bad = 0
let i = 1
while i < length(gray_time)
  let k = floor(gray_time[i] / dt)
  let kp = floor(gray_time[i - 1] / dt)
  let step = gcount[k] - gcount[kp] + 8
  let step = step - 8 * floor(step / 8)
  let gray_bad = gray_bad + (abs(step - 1) gt 0.5)
  let i = i + 1
end
let gray_ok = (gray_bad eq 0) and (length(gray_time) eq 68)

* ------------------------------------------------------------------ sign map
* at logic clock edge j: signs1 = comparison 8j-8 ns, signs0 = 8j-12 ns
compose sign_time values 18.37n 26.37n 34.37n 42.37n 50.37n 58.37n 66.37n 74.37n 82.37n 90.37n 98.37n 106.37n 114.37n 122.37n 130.37n 138.37n 146.37n 154.37n 162.37n 170.37n 178.37n 186.37n 194.37n 202.37n 210.37n 218.37n 226.37n
compose sign_one values 1 1 1 1 0 1 0 0 1 1 0 1 0 1 1 0 0 0 0 1 1 0 1 1 0 1 1
compose sign_zero values 0 1 1 0 1 0 0 1 0 1 0 1 1 1 1 1 0 0 0 0 0 1 0 1 0 1 1
let sign_bad = 0
let i = 0
while i < length(sign_time)
  let k = floor(sign_time[i] / dt)
  let got1 = v(signs1)[k] gt half
  let got0 = v(signs0)[k] gt half
  let sign_bad = sign_bad + abs(got1 - sign_one[i]) + abs(got0 - sign_zero[i])
  let i = i + 1
end
let sign_map_ok = (sign_bad eq 0) and (length(sign_zero) eq 27)

* ------------------------------------------------------------------ reference loss
* last reference edge 238 ns, fourth divider edge after it 251.8 ns,
* reference back at 264 ns
let kquiet = floor(238n / dt)
let quiet = v(ref_lost)[200,kquiet]
let early = mean(quiet gt half) eq 0
let third = v(ref_lost)[floor(248.8n / dt)] lt half
let fourth = v(ref_lost)[floor(252.8n / dt)] gt half
let held = v(ref_lost)[floor(263.8n / dt)] gt half
let cleared = v(ref_lost)[floor(265.0n / dt)] lt half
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

echo "retimer_errors = $&errors"
echo "retimer_capture_margin_ns = $&margin"
echo "refloss_ok = $&refloss_ok"
echo "gray_ok = $&gray_ok"
echo "sign_map_ok = $&sign_map_ok"
echo "retimer_power_mw = $&power"
echo "retimer_clk_delay_ps = $&clk_delay_ps"
.endc
.end
