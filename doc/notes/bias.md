# bias

## 1. Design

The bias is a beta-multiplier constant-gm reference. The NMOS pair M1 (2/1 um) and M2 (four times M1) run at equal currents set by the PMOS mirror M3/M4, and the rppd resistor in the source of M2 sets the current. With a ratio of 4 the core current is 1/(beta R^2), about 25 uA a branch. Every output is a PMOS of 16/1 um, four times the core PMOS, so each sources 100 uA. All mirror devices use L = 1 um for output resistance and matching.

The start-up node `kick` is pulled up by a long weak PMOS (0.3/10 um). While the core is off, `kick` turns on an NMOS that pulls the PMOS gate line down, which forces current into both branches. Once M1 conducts, its gate voltage pulls `kick` low again. 
When `en` is low, the PMOS gate line is tied to vdd, the NMOS gate line to vss and `kick` to vss, so every output and the start-up branch are off.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| en | input | high enables the bias |
| iout_vco, iout_div, iout_lane0 to iout_lane3 | output | 100 uA sourced into the consumer's diode-connected NMOS |
| vdd, vss | supply | 1.2 V and ground |

## 2. Consumer interface

Each consumer must sink its current into a diode-connected NMOS that holds the pin between 0.4 and 0.6 V. The output PMOS has a saturation voltage of 0.31 V at tt (lv PMOS table, L = 1 um, 6.3 uA/um), so a consumer pin should stay below about 0.8 V.

## 3. Testbench

The testbench (benches/bias.sp) loads the six outputs with diode-connected lv NMOS of 8/1 um, as a consumer would. The supply ramps from 0 V to vdd in 1 us with `en` following it, which checks start-up from a dead supply. At 3 us `en` is dropped for 1 us, and the start-up time is taken from its second rising edge. The figures are listed in the next table.

| Figure | Meaning |
|---|---|
| bias_iout_ua | mean output current, 5.5 to 5.9 us |
| bias_iout_spread_pct | largest minus smallest output current, in percent of the mean |
| bias_startup_ns | time from `en` rising at 4 us until the mean output current stays above 90% of its final value |
| bias_power_mw | supply power less the six output currents times vdd |
| bias_starts | 1 when the current after the supply ramp is within 10% of the final value |
| bias_off_ua | mean output current with `en` low |
| bias_load_v | voltage on the first load |

Note that the spread figure carries no mismatch. It shows only how much the load voltage moves the currents, and with six equal loads it is close to zero. A mismatch run has not been made.

## 4. Results

The table gives the figures of the bias bench at each corner (`signoff sim signoff/alloq.toml bias --corner CORNER`). No mismatch run has been made.

| Figure | tt | slow | fast |
|---|---|---|---|
| bias_iout_ua | 101.42 | 111.23 | 97.00 |
| bias_iout_spread_pct | 2.1e-11 | 5.3e-12 | 1.5e-11 |
| bias_startup_ns | 32.1 | 58.5 | 8.4 |
| bias_power_mw | 0.062 | 0.065 | 0.063 |
| bias_starts | 1 | 1 | 1 |
| bias_off_ua | 0.0001 | 0.0028 | 0.0002 |
| bias_load_v | 0.516 | 0.592 | 0.462 |

The output current moves from 97 to 111 uA over the corners, because a constant-gm reference holds the transconductance, not the current. The bench load holds the pins between 0.46 and 0.59 V.

## 5. Design failures

- The first cut with a 16 um long rppd (bias bench, tt) gave 132 uA an output. The current goes as 1/R^2, so the resistor was lengthened to 19.4 um, which gives 101 uA.
- The first bench read `vdd` inside the control section, where the netlist parameter is not visible, and ngspice stopped. The bench now takes the supply voltage from `v(vdd)`.
