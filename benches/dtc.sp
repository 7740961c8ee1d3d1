dtc bench: code sweep, bypass, supply step, power
* -----------------------------------------------------------------------------
* dtc.sp    Digital-to-time converter testbench
* -----------------------------------------------------------------------------

* Written by benches/dtc_gen.py, which holds the code sequence.

.param tref=4n
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.param ncycles=64
.csparam ncycles={ncycles}
.csparam tstop={(ncycles+2.5)*tref}
.param sweep=1 supply=1

* ---- supplies ---------------------------------------------------------------
Vdd    vdd   0  {supply*vdd}
Vdta   vdda  0  {supply*vdd}
Vdds   vdds  0  {1.01*vdd}

* ---- 250 MHz edge through kit inverters -------------------------------------
* High time is that of the shortest divider output pulse (4 input periods).
Vin    inraw 0  pulse(0 {vdd} 1n 30p 30p 1.1n {tref})
Rin    inraw in0 200
Xin1   in1   in0  vdd 0 sg13g2_inv_2
Xin2   in    in1  vdd 0 sg13g2_inv_4

* ---- code bus ---------------------------------------------------------------
* Cycle k carries code 32*floor((k+1)/2) - (k mod 2), 64 codes from 0 to
* 1023 around every carry of bit 5 and up. A code changes 2.5 ns into the
* cycle before its own, after the delayed edge. Sources are inverted.
Vb9     b9r   0  pwl(0 {vdd*sweep} 126.50n {vdd*sweep} 126.53n 0)
Xb9     c9    b9r vdd 0 sg13g2_inv_1
Vb8     b8r   0  pwl(0 {vdd} 62.50n {vdd} 62.53n {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n 
+ {vdd} 190.50n {vdd} 190.53n {vdd*(1-sweep)})
Xb8     c8    b8r vdd 0 sg13g2_inv_1
Vb7     b7r   0  pwl(0 {vdd} 30.50n {vdd} 30.53n {vdd*(1-sweep)} 62.50n {vdd*(1-sweep)} 62.53n {vdd} 
+ 94.50n {vdd} 94.53n {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n {vdd} 158.50n {vdd} 158.53n 
+ {vdd*(1-sweep)} 190.50n {vdd*(1-sweep)} 190.53n {vdd} 222.50n {vdd} 222.53n {vdd*(1-sweep)})
Xb7     c7    b7r vdd 0 sg13g2_inv_1
Vb6     b6r   0  pwl(0 {vdd} 14.50n {vdd} 14.53n {vdd*(1-sweep)} 30.50n {vdd*(1-sweep)} 30.53n {vdd} 
+ 46.50n {vdd} 46.53n {vdd*(1-sweep)} 62.50n {vdd*(1-sweep)} 62.53n {vdd} 78.50n {vdd} 78.53n 
+ {vdd*(1-sweep)} 94.50n {vdd*(1-sweep)} 94.53n {vdd} 110.50n {vdd} 110.53n {vdd*(1-sweep)} 126.50n 
+ {vdd*(1-sweep)} 126.53n {vdd} 142.50n {vdd} 142.53n {vdd*(1-sweep)} 158.50n {vdd*(1-sweep)} 
+ 158.53n {vdd} 174.50n {vdd} 174.53n {vdd*(1-sweep)} 190.50n {vdd*(1-sweep)} 190.53n {vdd} 206.50n 
+ {vdd} 206.53n {vdd*(1-sweep)} 222.50n {vdd*(1-sweep)} 222.53n {vdd} 238.50n {vdd} 238.53n 
+ {vdd*(1-sweep)})
Xb6     c6    b6r vdd 0 sg13g2_inv_1
Vb5     b5r   0  pwl(0 {vdd} 6.50n {vdd} 6.53n {vdd*(1-sweep)} 14.50n {vdd*(1-sweep)} 14.53n {vdd} 
+ 22.50n {vdd} 22.53n {vdd*(1-sweep)} 30.50n {vdd*(1-sweep)} 30.53n {vdd} 38.50n {vdd} 38.53n 
+ {vdd*(1-sweep)} 46.50n {vdd*(1-sweep)} 46.53n {vdd} 54.50n {vdd} 54.53n {vdd*(1-sweep)} 62.50n 
+ {vdd*(1-sweep)} 62.53n {vdd} 70.50n {vdd} 70.53n {vdd*(1-sweep)} 78.50n {vdd*(1-sweep)} 78.53n 
+ {vdd} 86.50n {vdd} 86.53n {vdd*(1-sweep)} 94.50n {vdd*(1-sweep)} 94.53n {vdd} 102.50n {vdd} 
+ 102.53n {vdd*(1-sweep)} 110.50n {vdd*(1-sweep)} 110.53n {vdd} 118.50n {vdd} 118.53n 
+ {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n {vdd} 134.50n {vdd} 134.53n {vdd*(1-sweep)} 
+ 142.50n {vdd*(1-sweep)} 142.53n {vdd} 150.50n {vdd} 150.53n {vdd*(1-sweep)} 158.50n 
+ {vdd*(1-sweep)} 158.53n {vdd} 166.50n {vdd} 166.53n {vdd*(1-sweep)} 174.50n {vdd*(1-sweep)} 
+ 174.53n {vdd} 182.50n {vdd} 182.53n {vdd*(1-sweep)} 190.50n {vdd*(1-sweep)} 190.53n {vdd} 198.50n 
+ {vdd} 198.53n {vdd*(1-sweep)} 206.50n {vdd*(1-sweep)} 206.53n {vdd} 214.50n {vdd} 214.53n 
+ {vdd*(1-sweep)} 222.50n {vdd*(1-sweep)} 222.53n {vdd} 230.50n {vdd} 230.53n {vdd*(1-sweep)} 
+ 238.50n {vdd*(1-sweep)} 238.53n {vdd} 246.50n {vdd} 246.53n {vdd*(1-sweep)})
Xb5     c5    b5r vdd 0 sg13g2_inv_1
Vb4     b4r   0  pwl(0 {vdd} 2.50n {vdd} 2.53n {vdd*(1-sweep)} 6.50n {vdd*(1-sweep)} 6.53n {vdd} 
+ 10.50n {vdd} 10.53n {vdd*(1-sweep)} 14.50n {vdd*(1-sweep)} 14.53n {vdd} 18.50n {vdd} 18.53n 
+ {vdd*(1-sweep)} 22.50n {vdd*(1-sweep)} 22.53n {vdd} 26.50n {vdd} 26.53n {vdd*(1-sweep)} 30.50n 
+ {vdd*(1-sweep)} 30.53n {vdd} 34.50n {vdd} 34.53n {vdd*(1-sweep)} 38.50n {vdd*(1-sweep)} 38.53n 
+ {vdd} 42.50n {vdd} 42.53n {vdd*(1-sweep)} 46.50n {vdd*(1-sweep)} 46.53n {vdd} 50.50n {vdd} 50.53n 
+ {vdd*(1-sweep)} 54.50n {vdd*(1-sweep)} 54.53n {vdd} 58.50n {vdd} 58.53n {vdd*(1-sweep)} 62.50n 
+ {vdd*(1-sweep)} 62.53n {vdd} 66.50n {vdd} 66.53n {vdd*(1-sweep)} 70.50n {vdd*(1-sweep)} 70.53n 
+ {vdd} 74.50n {vdd} 74.53n {vdd*(1-sweep)} 78.50n {vdd*(1-sweep)} 78.53n {vdd} 82.50n {vdd} 82.53n 
+ {vdd*(1-sweep)} 86.50n {vdd*(1-sweep)} 86.53n {vdd} 90.50n {vdd} 90.53n {vdd*(1-sweep)} 94.50n 
+ {vdd*(1-sweep)} 94.53n {vdd} 98.50n {vdd} 98.53n {vdd*(1-sweep)} 102.50n {vdd*(1-sweep)} 102.53n 
+ {vdd} 106.50n {vdd} 106.53n {vdd*(1-sweep)} 110.50n {vdd*(1-sweep)} 110.53n {vdd} 114.50n {vdd} 
+ 114.53n {vdd*(1-sweep)} 118.50n {vdd*(1-sweep)} 118.53n {vdd} 122.50n {vdd} 122.53n 
+ {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n {vdd} 130.50n {vdd} 130.53n {vdd*(1-sweep)} 
+ 134.50n {vdd*(1-sweep)} 134.53n {vdd} 138.50n {vdd} 138.53n {vdd*(1-sweep)} 142.50n 
+ {vdd*(1-sweep)} 142.53n {vdd} 146.50n {vdd} 146.53n {vdd*(1-sweep)} 150.50n {vdd*(1-sweep)} 
+ 150.53n {vdd} 154.50n {vdd} 154.53n {vdd*(1-sweep)} 158.50n {vdd*(1-sweep)} 158.53n {vdd} 162.50n 
+ {vdd} 162.53n {vdd*(1-sweep)} 166.50n {vdd*(1-sweep)} 166.53n {vdd} 170.50n {vdd} 170.53n 
+ {vdd*(1-sweep)} 174.50n {vdd*(1-sweep)} 174.53n {vdd} 178.50n {vdd} 178.53n {vdd*(1-sweep)} 
+ 182.50n {vdd*(1-sweep)} 182.53n {vdd} 186.50n {vdd} 186.53n {vdd*(1-sweep)} 190.50n 
+ {vdd*(1-sweep)} 190.53n {vdd} 194.50n {vdd} 194.53n {vdd*(1-sweep)} 198.50n {vdd*(1-sweep)} 
+ 198.53n {vdd} 202.50n {vdd} 202.53n {vdd*(1-sweep)} 206.50n {vdd*(1-sweep)} 206.53n {vdd} 210.50n 
+ {vdd} 210.53n {vdd*(1-sweep)} 214.50n {vdd*(1-sweep)} 214.53n {vdd} 218.50n {vdd} 218.53n 
+ {vdd*(1-sweep)} 222.50n {vdd*(1-sweep)} 222.53n {vdd} 226.50n {vdd} 226.53n {vdd*(1-sweep)} 
+ 230.50n {vdd*(1-sweep)} 230.53n {vdd} 234.50n {vdd} 234.53n {vdd*(1-sweep)} 238.50n 
+ {vdd*(1-sweep)} 238.53n {vdd} 242.50n {vdd} 242.53n {vdd*(1-sweep)} 246.50n {vdd*(1-sweep)} 
+ 246.53n {vdd} 250.50n {vdd} 250.53n {vdd*(1-sweep)})
Xb4     c4    b4r vdd 0 sg13g2_inv_1
Vb3     b3r   0  pwl(0 {vdd} 2.50n {vdd} 2.53n {vdd*(1-sweep)} 6.50n {vdd*(1-sweep)} 6.53n {vdd} 
+ 10.50n {vdd} 10.53n {vdd*(1-sweep)} 14.50n {vdd*(1-sweep)} 14.53n {vdd} 18.50n {vdd} 18.53n 
+ {vdd*(1-sweep)} 22.50n {vdd*(1-sweep)} 22.53n {vdd} 26.50n {vdd} 26.53n {vdd*(1-sweep)} 30.50n 
+ {vdd*(1-sweep)} 30.53n {vdd} 34.50n {vdd} 34.53n {vdd*(1-sweep)} 38.50n {vdd*(1-sweep)} 38.53n 
+ {vdd} 42.50n {vdd} 42.53n {vdd*(1-sweep)} 46.50n {vdd*(1-sweep)} 46.53n {vdd} 50.50n {vdd} 50.53n 
+ {vdd*(1-sweep)} 54.50n {vdd*(1-sweep)} 54.53n {vdd} 58.50n {vdd} 58.53n {vdd*(1-sweep)} 62.50n 
+ {vdd*(1-sweep)} 62.53n {vdd} 66.50n {vdd} 66.53n {vdd*(1-sweep)} 70.50n {vdd*(1-sweep)} 70.53n 
+ {vdd} 74.50n {vdd} 74.53n {vdd*(1-sweep)} 78.50n {vdd*(1-sweep)} 78.53n {vdd} 82.50n {vdd} 82.53n 
+ {vdd*(1-sweep)} 86.50n {vdd*(1-sweep)} 86.53n {vdd} 90.50n {vdd} 90.53n {vdd*(1-sweep)} 94.50n 
+ {vdd*(1-sweep)} 94.53n {vdd} 98.50n {vdd} 98.53n {vdd*(1-sweep)} 102.50n {vdd*(1-sweep)} 102.53n 
+ {vdd} 106.50n {vdd} 106.53n {vdd*(1-sweep)} 110.50n {vdd*(1-sweep)} 110.53n {vdd} 114.50n {vdd} 
+ 114.53n {vdd*(1-sweep)} 118.50n {vdd*(1-sweep)} 118.53n {vdd} 122.50n {vdd} 122.53n 
+ {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n {vdd} 130.50n {vdd} 130.53n {vdd*(1-sweep)} 
+ 134.50n {vdd*(1-sweep)} 134.53n {vdd} 138.50n {vdd} 138.53n {vdd*(1-sweep)} 142.50n 
+ {vdd*(1-sweep)} 142.53n {vdd} 146.50n {vdd} 146.53n {vdd*(1-sweep)} 150.50n {vdd*(1-sweep)} 
+ 150.53n {vdd} 154.50n {vdd} 154.53n {vdd*(1-sweep)} 158.50n {vdd*(1-sweep)} 158.53n {vdd} 162.50n 
+ {vdd} 162.53n {vdd*(1-sweep)} 166.50n {vdd*(1-sweep)} 166.53n {vdd} 170.50n {vdd} 170.53n 
+ {vdd*(1-sweep)} 174.50n {vdd*(1-sweep)} 174.53n {vdd} 178.50n {vdd} 178.53n {vdd*(1-sweep)} 
+ 182.50n {vdd*(1-sweep)} 182.53n {vdd} 186.50n {vdd} 186.53n {vdd*(1-sweep)} 190.50n 
+ {vdd*(1-sweep)} 190.53n {vdd} 194.50n {vdd} 194.53n {vdd*(1-sweep)} 198.50n {vdd*(1-sweep)} 
+ 198.53n {vdd} 202.50n {vdd} 202.53n {vdd*(1-sweep)} 206.50n {vdd*(1-sweep)} 206.53n {vdd} 210.50n 
+ {vdd} 210.53n {vdd*(1-sweep)} 214.50n {vdd*(1-sweep)} 214.53n {vdd} 218.50n {vdd} 218.53n 
+ {vdd*(1-sweep)} 222.50n {vdd*(1-sweep)} 222.53n {vdd} 226.50n {vdd} 226.53n {vdd*(1-sweep)} 
+ 230.50n {vdd*(1-sweep)} 230.53n {vdd} 234.50n {vdd} 234.53n {vdd*(1-sweep)} 238.50n 
+ {vdd*(1-sweep)} 238.53n {vdd} 242.50n {vdd} 242.53n {vdd*(1-sweep)} 246.50n {vdd*(1-sweep)} 
+ 246.53n {vdd} 250.50n {vdd} 250.53n {vdd*(1-sweep)})
Xb3     c3    b3r vdd 0 sg13g2_inv_1
Vb2     b2r   0  pwl(0 {vdd} 2.50n {vdd} 2.53n {vdd*(1-sweep)} 6.50n {vdd*(1-sweep)} 6.53n {vdd} 
+ 10.50n {vdd} 10.53n {vdd*(1-sweep)} 14.50n {vdd*(1-sweep)} 14.53n {vdd} 18.50n {vdd} 18.53n 
+ {vdd*(1-sweep)} 22.50n {vdd*(1-sweep)} 22.53n {vdd} 26.50n {vdd} 26.53n {vdd*(1-sweep)} 30.50n 
+ {vdd*(1-sweep)} 30.53n {vdd} 34.50n {vdd} 34.53n {vdd*(1-sweep)} 38.50n {vdd*(1-sweep)} 38.53n 
+ {vdd} 42.50n {vdd} 42.53n {vdd*(1-sweep)} 46.50n {vdd*(1-sweep)} 46.53n {vdd} 50.50n {vdd} 50.53n 
+ {vdd*(1-sweep)} 54.50n {vdd*(1-sweep)} 54.53n {vdd} 58.50n {vdd} 58.53n {vdd*(1-sweep)} 62.50n 
+ {vdd*(1-sweep)} 62.53n {vdd} 66.50n {vdd} 66.53n {vdd*(1-sweep)} 70.50n {vdd*(1-sweep)} 70.53n 
+ {vdd} 74.50n {vdd} 74.53n {vdd*(1-sweep)} 78.50n {vdd*(1-sweep)} 78.53n {vdd} 82.50n {vdd} 82.53n 
+ {vdd*(1-sweep)} 86.50n {vdd*(1-sweep)} 86.53n {vdd} 90.50n {vdd} 90.53n {vdd*(1-sweep)} 94.50n 
+ {vdd*(1-sweep)} 94.53n {vdd} 98.50n {vdd} 98.53n {vdd*(1-sweep)} 102.50n {vdd*(1-sweep)} 102.53n 
+ {vdd} 106.50n {vdd} 106.53n {vdd*(1-sweep)} 110.50n {vdd*(1-sweep)} 110.53n {vdd} 114.50n {vdd} 
+ 114.53n {vdd*(1-sweep)} 118.50n {vdd*(1-sweep)} 118.53n {vdd} 122.50n {vdd} 122.53n 
+ {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n {vdd} 130.50n {vdd} 130.53n {vdd*(1-sweep)} 
+ 134.50n {vdd*(1-sweep)} 134.53n {vdd} 138.50n {vdd} 138.53n {vdd*(1-sweep)} 142.50n 
+ {vdd*(1-sweep)} 142.53n {vdd} 146.50n {vdd} 146.53n {vdd*(1-sweep)} 150.50n {vdd*(1-sweep)} 
+ 150.53n {vdd} 154.50n {vdd} 154.53n {vdd*(1-sweep)} 158.50n {vdd*(1-sweep)} 158.53n {vdd} 162.50n 
+ {vdd} 162.53n {vdd*(1-sweep)} 166.50n {vdd*(1-sweep)} 166.53n {vdd} 170.50n {vdd} 170.53n 
+ {vdd*(1-sweep)} 174.50n {vdd*(1-sweep)} 174.53n {vdd} 178.50n {vdd} 178.53n {vdd*(1-sweep)} 
+ 182.50n {vdd*(1-sweep)} 182.53n {vdd} 186.50n {vdd} 186.53n {vdd*(1-sweep)} 190.50n 
+ {vdd*(1-sweep)} 190.53n {vdd} 194.50n {vdd} 194.53n {vdd*(1-sweep)} 198.50n {vdd*(1-sweep)} 
+ 198.53n {vdd} 202.50n {vdd} 202.53n {vdd*(1-sweep)} 206.50n {vdd*(1-sweep)} 206.53n {vdd} 210.50n 
+ {vdd} 210.53n {vdd*(1-sweep)} 214.50n {vdd*(1-sweep)} 214.53n {vdd} 218.50n {vdd} 218.53n 
+ {vdd*(1-sweep)} 222.50n {vdd*(1-sweep)} 222.53n {vdd} 226.50n {vdd} 226.53n {vdd*(1-sweep)} 
+ 230.50n {vdd*(1-sweep)} 230.53n {vdd} 234.50n {vdd} 234.53n {vdd*(1-sweep)} 238.50n 
+ {vdd*(1-sweep)} 238.53n {vdd} 242.50n {vdd} 242.53n {vdd*(1-sweep)} 246.50n {vdd*(1-sweep)} 
+ 246.53n {vdd} 250.50n {vdd} 250.53n {vdd*(1-sweep)})
Xb2     c2    b2r vdd 0 sg13g2_inv_1
Vb1     b1r   0  pwl(0 {vdd} 2.50n {vdd} 2.53n {vdd*(1-sweep)} 6.50n {vdd*(1-sweep)} 6.53n {vdd} 
+ 10.50n {vdd} 10.53n {vdd*(1-sweep)} 14.50n {vdd*(1-sweep)} 14.53n {vdd} 18.50n {vdd} 18.53n 
+ {vdd*(1-sweep)} 22.50n {vdd*(1-sweep)} 22.53n {vdd} 26.50n {vdd} 26.53n {vdd*(1-sweep)} 30.50n 
+ {vdd*(1-sweep)} 30.53n {vdd} 34.50n {vdd} 34.53n {vdd*(1-sweep)} 38.50n {vdd*(1-sweep)} 38.53n 
+ {vdd} 42.50n {vdd} 42.53n {vdd*(1-sweep)} 46.50n {vdd*(1-sweep)} 46.53n {vdd} 50.50n {vdd} 50.53n 
+ {vdd*(1-sweep)} 54.50n {vdd*(1-sweep)} 54.53n {vdd} 58.50n {vdd} 58.53n {vdd*(1-sweep)} 62.50n 
+ {vdd*(1-sweep)} 62.53n {vdd} 66.50n {vdd} 66.53n {vdd*(1-sweep)} 70.50n {vdd*(1-sweep)} 70.53n 
+ {vdd} 74.50n {vdd} 74.53n {vdd*(1-sweep)} 78.50n {vdd*(1-sweep)} 78.53n {vdd} 82.50n {vdd} 82.53n 
+ {vdd*(1-sweep)} 86.50n {vdd*(1-sweep)} 86.53n {vdd} 90.50n {vdd} 90.53n {vdd*(1-sweep)} 94.50n 
+ {vdd*(1-sweep)} 94.53n {vdd} 98.50n {vdd} 98.53n {vdd*(1-sweep)} 102.50n {vdd*(1-sweep)} 102.53n 
+ {vdd} 106.50n {vdd} 106.53n {vdd*(1-sweep)} 110.50n {vdd*(1-sweep)} 110.53n {vdd} 114.50n {vdd} 
+ 114.53n {vdd*(1-sweep)} 118.50n {vdd*(1-sweep)} 118.53n {vdd} 122.50n {vdd} 122.53n 
+ {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n {vdd} 130.50n {vdd} 130.53n {vdd*(1-sweep)} 
+ 134.50n {vdd*(1-sweep)} 134.53n {vdd} 138.50n {vdd} 138.53n {vdd*(1-sweep)} 142.50n 
+ {vdd*(1-sweep)} 142.53n {vdd} 146.50n {vdd} 146.53n {vdd*(1-sweep)} 150.50n {vdd*(1-sweep)} 
+ 150.53n {vdd} 154.50n {vdd} 154.53n {vdd*(1-sweep)} 158.50n {vdd*(1-sweep)} 158.53n {vdd} 162.50n 
+ {vdd} 162.53n {vdd*(1-sweep)} 166.50n {vdd*(1-sweep)} 166.53n {vdd} 170.50n {vdd} 170.53n 
+ {vdd*(1-sweep)} 174.50n {vdd*(1-sweep)} 174.53n {vdd} 178.50n {vdd} 178.53n {vdd*(1-sweep)} 
+ 182.50n {vdd*(1-sweep)} 182.53n {vdd} 186.50n {vdd} 186.53n {vdd*(1-sweep)} 190.50n 
+ {vdd*(1-sweep)} 190.53n {vdd} 194.50n {vdd} 194.53n {vdd*(1-sweep)} 198.50n {vdd*(1-sweep)} 
+ 198.53n {vdd} 202.50n {vdd} 202.53n {vdd*(1-sweep)} 206.50n {vdd*(1-sweep)} 206.53n {vdd} 210.50n 
+ {vdd} 210.53n {vdd*(1-sweep)} 214.50n {vdd*(1-sweep)} 214.53n {vdd} 218.50n {vdd} 218.53n 
+ {vdd*(1-sweep)} 222.50n {vdd*(1-sweep)} 222.53n {vdd} 226.50n {vdd} 226.53n {vdd*(1-sweep)} 
+ 230.50n {vdd*(1-sweep)} 230.53n {vdd} 234.50n {vdd} 234.53n {vdd*(1-sweep)} 238.50n 
+ {vdd*(1-sweep)} 238.53n {vdd} 242.50n {vdd} 242.53n {vdd*(1-sweep)} 246.50n {vdd*(1-sweep)} 
+ 246.53n {vdd} 250.50n {vdd} 250.53n {vdd*(1-sweep)})
Xb1     c1    b1r vdd 0 sg13g2_inv_1
Vb0     b0r   0  pwl(0 {vdd} 2.50n {vdd} 2.53n {vdd*(1-sweep)} 6.50n {vdd*(1-sweep)} 6.53n {vdd} 
+ 10.50n {vdd} 10.53n {vdd*(1-sweep)} 14.50n {vdd*(1-sweep)} 14.53n {vdd} 18.50n {vdd} 18.53n 
+ {vdd*(1-sweep)} 22.50n {vdd*(1-sweep)} 22.53n {vdd} 26.50n {vdd} 26.53n {vdd*(1-sweep)} 30.50n 
+ {vdd*(1-sweep)} 30.53n {vdd} 34.50n {vdd} 34.53n {vdd*(1-sweep)} 38.50n {vdd*(1-sweep)} 38.53n 
+ {vdd} 42.50n {vdd} 42.53n {vdd*(1-sweep)} 46.50n {vdd*(1-sweep)} 46.53n {vdd} 50.50n {vdd} 50.53n 
+ {vdd*(1-sweep)} 54.50n {vdd*(1-sweep)} 54.53n {vdd} 58.50n {vdd} 58.53n {vdd*(1-sweep)} 62.50n 
+ {vdd*(1-sweep)} 62.53n {vdd} 66.50n {vdd} 66.53n {vdd*(1-sweep)} 70.50n {vdd*(1-sweep)} 70.53n 
+ {vdd} 74.50n {vdd} 74.53n {vdd*(1-sweep)} 78.50n {vdd*(1-sweep)} 78.53n {vdd} 82.50n {vdd} 82.53n 
+ {vdd*(1-sweep)} 86.50n {vdd*(1-sweep)} 86.53n {vdd} 90.50n {vdd} 90.53n {vdd*(1-sweep)} 94.50n 
+ {vdd*(1-sweep)} 94.53n {vdd} 98.50n {vdd} 98.53n {vdd*(1-sweep)} 102.50n {vdd*(1-sweep)} 102.53n 
+ {vdd} 106.50n {vdd} 106.53n {vdd*(1-sweep)} 110.50n {vdd*(1-sweep)} 110.53n {vdd} 114.50n {vdd} 
+ 114.53n {vdd*(1-sweep)} 118.50n {vdd*(1-sweep)} 118.53n {vdd} 122.50n {vdd} 122.53n 
+ {vdd*(1-sweep)} 126.50n {vdd*(1-sweep)} 126.53n {vdd} 130.50n {vdd} 130.53n {vdd*(1-sweep)} 
+ 134.50n {vdd*(1-sweep)} 134.53n {vdd} 138.50n {vdd} 138.53n {vdd*(1-sweep)} 142.50n 
+ {vdd*(1-sweep)} 142.53n {vdd} 146.50n {vdd} 146.53n {vdd*(1-sweep)} 150.50n {vdd*(1-sweep)} 
+ 150.53n {vdd} 154.50n {vdd} 154.53n {vdd*(1-sweep)} 158.50n {vdd*(1-sweep)} 158.53n {vdd} 162.50n 
+ {vdd} 162.53n {vdd*(1-sweep)} 166.50n {vdd*(1-sweep)} 166.53n {vdd} 170.50n {vdd} 170.53n 
+ {vdd*(1-sweep)} 174.50n {vdd*(1-sweep)} 174.53n {vdd} 178.50n {vdd} 178.53n {vdd*(1-sweep)} 
+ 182.50n {vdd*(1-sweep)} 182.53n {vdd} 186.50n {vdd} 186.53n {vdd*(1-sweep)} 190.50n 
+ {vdd*(1-sweep)} 190.53n {vdd} 194.50n {vdd} 194.53n {vdd*(1-sweep)} 198.50n {vdd*(1-sweep)} 
+ 198.53n {vdd} 202.50n {vdd} 202.53n {vdd*(1-sweep)} 206.50n {vdd*(1-sweep)} 206.53n {vdd} 210.50n 
+ {vdd} 210.53n {vdd*(1-sweep)} 214.50n {vdd*(1-sweep)} 214.53n {vdd} 218.50n {vdd} 218.53n 
+ {vdd*(1-sweep)} 222.50n {vdd*(1-sweep)} 222.53n {vdd} 226.50n {vdd} 226.53n {vdd*(1-sweep)} 
+ 230.50n {vdd*(1-sweep)} 230.53n {vdd} 234.50n {vdd} 234.53n {vdd*(1-sweep)} 238.50n 
+ {vdd*(1-sweep)} 238.53n {vdd} 242.50n {vdd} 242.53n {vdd*(1-sweep)} 246.50n {vdd*(1-sweep)} 
+ 246.53n {vdd} 250.50n {vdd} 250.53n {vdd*(1-sweep)})
Xb0     c0    b0r vdd 0 sg13g2_inv_1
Vbp    bpr   0  pwl(0 {vdd} {ncycles*tref-1.5n} {vdd} {ncycles*tref-1.47n} 0)
Xbp    bp    bpr  vdd 0 sg13g2_inv_1

* ---- converter under test ---------------------------------------------------
Xdut   in c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 bp out vdda 0 dtc

* ---- second input buffer on the supply 1% higher -----------------------------
* It drives nothing. It stays as a load on in0, so that the input edge is that
* of the bench with a second converter, whose supply step is now a second run.
Xsin1  sin1  in0  vdds 0 sg13g2_inv_2
Xsin2  sin   sin1 vdds 0 sg13g2_inv_4

* ---- loads: pfd fb and code_retimer dtcout clock pins ------------------------
Xl1   q1 qn1 out vdd vdd vdd 0 sg13g2_dfrbp_1
Xl2   q2 qn2 out vdd vdd vdd 0 sg13g2_dfrbp_1
Cl    out 0 3f

.control
set num_threads=1
option reltol=1e-4

* The bypass edge is read at 265 ns, so the sweep stops 1 ns after it.
tran 1p $&tstop 0 10p

* ---- delay of every cycle ---------------------------------------------------
* A failed meas keeps its old value, so each result is cleared first and a
* missing edge reaches the post script as a delay that is not positive.
echo "# code delay_ps" > dtc_delays.txt
let k = 0
repeat $&ncycles
  let code = 32 * floor((k + 1) / 2) - (k - 2 * floor(k / 2))
  let tfrom = k * 4n + 0.5n
  let tin = 0
  let tout = 0
  meas tran tin when v(in)=$&vhalf rise=1 td=$&tfrom > /dev/null
  meas tran tout when v(out)=$&vhalf rise=1 td=$&tin > /dev/null
  let delay = (tout - tin) * 1e12
  echo "delay $&code $&delay" >> dtc_delays.txt
  let k = k + 1
end

* ---- bypass, supply step, power ---------------------------------------------
let tfrom = (ncycles + 2) * 4n + 0.5n
let tin = 0
let tout = 0
meas tran tin when v(in)=$&vhalf rise=1 td=$&tfrom > /dev/null
meas tran tout when v(out)=$&vhalf rise=1 td=$&tin > /dev/null
let delay = (tout - tin) * 1e12
echo "bypass $&delay" >> dtc_delays.txt
let tsweep = ncycles * 4n
let imean = 0
meas tran imean avg i(vdta) from=0.5n to=$&tsweep > /dev/null
let power = -imean * vsupply * 1e3
echo "power $&power" >> dtc_delays.txt

* ---- mid code on a 1% higher supply -----------------------------------------
* Converter, its input buffer, code drivers and loads all move to 1.01 vdd,
* and the third edge is read, as on the separate converter this replaces.
alterparam sweep=0
alterparam supply=1.01
reset
tran 1p 11n 0 10p
let vsup = 1.01 * vhalf
let tin = 0
let tout = 0
meas tran tin when v(in)=$&vsup rise=1 td=8.5n > /dev/null
meas tran tout when v(out)=$&vsup rise=1 td=$&tin > /dev/null
let delay = (tout - tin) * 1e12
echo "supply_mid $&delay" >> dtc_delays.txt
.endc
.end
