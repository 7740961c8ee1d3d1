* -----------------------------------------------------------------------------
* code_retimer.sp    word register, select and capture for divider and DTC
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Helper cells
* -----------------------------------------------------------------------------

* 2:1 transmission-gate selector, out = a while sel is high
* 0.42 um nmos at 352 uA/um and 0.6 um pmos at 173 uA/um (lv tables, L 0.13 um)
* pass about 150 uA and 100 uA into a few fF, far faster than the 2 ns window.
.subckt retimer_mux out a b sel sel_n vdd vss
xpass_a_n      out          sel          a            vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpass_a_p      out          sel_n        a            vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpass_b_n      out          sel_n        b            vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpass_b_p      out          sel          b            vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends retimer_mux

* Master-slave flip-flop on the clk rising edge. The master is transparent
* while clk is low, the slave while it is high. A weak inverter holds each
* latch, so the flop keeps its state with the clock stopped, and the operating
* point has no floating node.
.subckt retimer_dff d clk clk_n q vdd vss
* 0.3 um nmos and 0.42 um pmos gates keep the clock load near 1 fF a flop
* (cgg 1.53 and 1.36 fF/um at VGS 1.2 V, lv tables).
xmaster_n      a            clk_n        d            vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmaster_p      a            clk          d            vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* 0.42/0.64 um inverters: pmos 1.5 times wider for 173 against 352 uA/um (lv tables)
xmaster_inv_p  ab           a            vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xmaster_inv_n  ab           a            vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* Keepers 0.15/1 um give 18 uA nmos and 4 uA pmos (123 and 28 uA/um at L 1 um,
* lv tables), overridden by the pass gates at about 100 uA.
xmaster_keep_p a            ab           vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmaster_keep_n a            ab           vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslave_n       b            clk          ab           vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslave_p       b            clk_n        ab           vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xslave_inv_p   q            b            vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xslave_inv_n   q            b            vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xslave_keep_p  b            q            vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslave_keep_n  b            q            vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends retimer_dff

* retimer_dff with a clear that forces q low at any clock phase
.subckt retimer_clear_dff d clk clk_n clear clear_n q vdd vss
xmaster_n      a            clk_n        d            vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmaster_p      a            clk          d            vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xmaster_inv_p  ab           a            vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xmaster_inv_n  ab           a            vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xmaster_keep_p a            ab           vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmaster_keep_n a            ab           vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslave_n       b            clk          ab           vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslave_p       b            clk_n        ab           vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xslave_inv_p   q            b            vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xslave_inv_n   q            b            vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xslave_keep_p  b            q            vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslave_keep_n  b            q            vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Clearing both storage nodes leaves no phase in which the flop can
* reload its old state. 0.42 um single devices overcome the 0.3 um pass gates.
xclear_a       a            clear        vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xclear_b       b            clear_n      vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
.ends retimer_clear_dff

* Inverting latch, out = not in while en is high, held by a weak inverter
.subckt retimer_latch out in en en_n vdd vss
* 0.3/0.42 um for the slow sign path, keeper as in retimer_dff
xpass_n        x            en           in           vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpass_p        x            en_n         in           vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xinv_p         out          x            vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xinv_n         out          x            vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_p        x            out          vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkeep_n        x            out          vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends retimer_latch

* Non-inverting latch, q = d while en is high, held by a weak inverter
.subckt retimer_hold q d en en_n vdd vss
xpass_n        x            en           d            vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpass_p        x            en_n         d            vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xinv_p         xb           x            vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xinv_n         xb           x            vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_p        x            xb           vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkeep_n        x            xb           vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.42/0.64 um output, as the flop's slave inverter, for the selector and
* the register masters behind it
xout_p         q            xb           vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xout_n         q            xb           vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
.ends retimer_hold

* Clocked inverter, out = not in while en is high, floating otherwise
* 0.3/0.42 um, two in series each side, for the slow sign path
.subckt retimer_c2mos out in en en_n vdd vss
xinv_pin       up           in           vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xinv_pclk      out          en_n         up           vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xinv_nclk      out          en           down         vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv_nin       down         in           vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends retimer_c2mos

.subckt code_retimer ref div dtcout
+ words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic p2 p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss

* ------------------------------------------------------------------ clock inputs
* Each clock input sees one inverter of inv_1 size (0.74/1.12 um, about 2.3 fF
* at 1.53 and 1.36 fF/um from the lv tables).
xref_in_p      ref_n        ref          vdd          vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xref_in_n      ref_n        ref          vss          vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xdiv_in_p      div_n        div          vdd          vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xdiv_in_n      div_n        div          vss          vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xdtc_in_p      dtc_n        dtcout       vdd          vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xdtc_in_n      dtc_n        dtcout       vss          vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* ref_p drives about 6 um of gate (8 fF at 1.4 fF/um), 0.5/1.0 um for 176 uA pull-down
xref_buf_p     ref_p        ref_n        vdd          vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_buf_n     ref_p        ref_n        vss          vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* refc clocks only the sign latches, 2.2 um of gate
xref_clk_p     refc         ref_p        vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xref_clk_n     refc         ref_p        vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* divm clocks the two modulus flops only
xdiv_mod_p     divm         div_n        vdd          vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiv_mod_n     divm         div_n        vss          vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* divc and divc_n each carry 7 flops (about 5 um of gate, 7 fF)
xdiv_clk_p     divc         div_n        vdd          vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiv_clk_n     divc         div_n        vss          vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiv_clkn_p    divc_n       divc         vdd          vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiv_clkn_n    divc_n       divc         vss          vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dtcc carries the 10 code flops (7 um of gate, 10 fF), dtc_n the same plus dtcc
xdtc_clk_p     dtcc         dtc_n        vdd          vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdtc_clk_n     dtcc         dtc_n        vss          vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* ------------------------------------------------------------------ logic clock
* Static toggle on reference falling edges. The master follows toggle_s while
* ref is high, the slave takes toggle_mb while ref is low. The toggle has no
* reset, so its start phase is set from outside (.ic on toggle_s, toggle_sb,
* toggle_m and toggle_mb).
* 0.5/0.8 um pass gates and a 0.74/1.12 um master inverter move toggle_s and its
* 10 fF of driver gates in about 50 ps (352 and 173 uA/um, lv tables).
xtoggle_tm_n   toggle_m     ref_p        toggle_s     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtoggle_tm_p   toggle_m     ref_n        toggle_s     vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xtoggle_im_p   toggle_mb    toggle_m     vdd          vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xtoggle_im_n   toggle_mb    toggle_m     vss          vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* 0.3/0.42 um clocked feedback, off whenever its own pass gate is on
xtoggle_km_pin toggle_km_up toggle_mb    vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xtoggle_km_pclk toggle_m     ref_p        toggle_km_up vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xtoggle_km_nclk toggle_m     ref_n        toggle_km_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtoggle_km_nin toggle_km_down toggle_mb    vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtoggle_ts_n   toggle_s     ref_n        toggle_mb    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtoggle_ts_p   toggle_s     ref_p        toggle_mb    vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xtoggle_is_p   toggle_sb    toggle_s     vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xtoggle_is_n   toggle_sb    toggle_s     vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xtoggle_ks_pin toggle_ks_up toggle_sb    vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xtoggle_ks_pclk toggle_s     ref_n        toggle_ks_up vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xtoggle_ks_nclk toggle_s     ref_p        toggle_ks_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtoggle_ks_nin toggle_ks_down toggle_sb    vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clk_logic and select are one gate after the slave. select and select_n each
* carry 26 um of gate (12 selectors and the 24 word register cells), about
* 36 fF at 1.4 fF/um plus 16 fF of wire.
xclk_out_p     clk_logic    toggle_s     vdd          vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_out_n     clk_logic    toggle_s     vss          vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_p         select       toggle_s     vdd          vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel_n         select       toggle_s     vss          vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_n_p       select_n     toggle_sb    vdd          vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel_n_n       select_n     toggle_sb    vss          vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------ word register
* Both words are registered on the clk_logic rising edge that launches the
* next pair from the logic, so each pair is used one logic clock after its
* launch and the logic needs only an ordinary setup to this edge. Word A is
* read only while clk_logic is high, so one latch that closes on that edge
* holds it. Word B is read while clk_logic is low and needs a flop.
xword_a11  word_a11  words23 select_n select vdd vss retimer_hold
xword_a10  word_a10  words22 select_n select vdd vss retimer_hold
xword_a9   word_a9   words21 select_n select vdd vss retimer_hold
xword_a8   word_a8   words20 select_n select vdd vss retimer_hold
xword_a7   word_a7   words19 select_n select vdd vss retimer_hold
xword_a6   word_a6   words18 select_n select vdd vss retimer_hold
xword_a5   word_a5   words17 select_n select vdd vss retimer_hold
xword_a4   word_a4   words16 select_n select vdd vss retimer_hold
xword_a3   word_a3   words15 select_n select vdd vss retimer_hold
xword_a2   word_a2   words14 select_n select vdd vss retimer_hold
xword_a1   word_a1   words13 select_n select vdd vss retimer_hold
xword_a0   word_a0   words12 select_n select vdd vss retimer_hold
xword_b11  words11 select select_n word_b11 vdd vss retimer_dff
xword_b10  words10 select select_n word_b10 vdd vss retimer_dff
xword_b9   words9  select select_n word_b9  vdd vss retimer_dff
xword_b8   words8  select select_n word_b8  vdd vss retimer_dff
xword_b7   words7  select select_n word_b7  vdd vss retimer_dff
xword_b6   words6  select select_n word_b6  vdd vss retimer_dff
xword_b5   words5  select select_n word_b5  vdd vss retimer_dff
xword_b4   words4  select select_n word_b4  vdd vss retimer_dff
xword_b3   words3  select select_n word_b3  vdd vss retimer_dff
xword_b2   words2  select select_n word_b2  vdd vss retimer_dff
xword_b1   words1  select select_n word_b1  vdd vss retimer_dff
xword_b0   words0  select select_n word_b0  vdd vss retimer_dff

* ------------------------------------------------------------------ word select
* clk_logic changes about 2 ns away from every divider edge in lock, so it
* selects the word directly, for the divider and the DTC edge alike.
xmux_mod1   mod1   word_a11 word_b11 select select_n vdd vss retimer_mux
xmux_mod0   mod0   word_a10 word_b10 select select_n vdd vss retimer_mux
xmux_code9  next9  word_a9  word_b9  select select_n vdd vss retimer_mux
xmux_code8  next8  word_a8  word_b8  select select_n vdd vss retimer_mux
xmux_code7  next7  word_a7  word_b7  select select_n vdd vss retimer_mux
xmux_code6  next6  word_a6  word_b6  select select_n vdd vss retimer_mux
xmux_code5  next5  word_a5  word_b5  select select_n vdd vss retimer_mux
xmux_code4  next4  word_a4  word_b4  select select_n vdd vss retimer_mux
xmux_code3  next3  word_a3  word_b3  select select_n vdd vss retimer_mux
xmux_code2  next2  word_a2  word_b2  select select_n vdd vss retimer_mux
xmux_code1  next1  word_a1  word_b1  select select_n vdd vss retimer_mux
xmux_code0  next0  word_a0  word_b0  select select_n vdd vss retimer_mux

* ------------------------------------------------------------------ modulus register
* ratio - 8 = mod + 5, so p2 = 1, p1 = mod1 or mod0, p0 = not mod0.
* Both flops take div_n and their own divm, so the slave opens one gate
* after div rises, and p follows through the flop and one driver.
* nor2, two 0.84 um pmos in series against one 0.42 um nmos (173 and 352 uA/um)
xp1_nor_p1     p1_nor       mod1         vdd          vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xp1_nor_p0     p1_next_n    mod0         p1_nor       vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xp1_nor_n1     p1_next_n    mod1         vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xp1_nor_n0     p1_next_n    mod0         vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xp1_reg p1_next_n divm div_n p1_n vdd vss retimer_dff
xp0_reg mod0      divm div_n p0_n vdd vss retimer_dff
* p drivers 0.74/1.12 um for the mmd input gates (about 5 fF with wire)
xp1_out_p      p1           p1_n         vdd          vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xp1_out_n      p1           p1_n         vss          vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xp0_out_p      p0           p0_n         vdd          vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xp0_out_n      p0           p0_n         vss          vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* 0.42 um pmos holds p2 high with no other load than mmd gates
xp2_tie        p2           vss          vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* ------------------------------------------------------------------ DTC code register
* dtcout comes 0.1 ns or more after div, so this path has more setup time
* than the modulus path, which sets the margin.
xcode9_reg next9 dtcc dtc_n code9 vdd vss retimer_dff
xcode8_reg next8 dtcc dtc_n code8 vdd vss retimer_dff
xcode7_reg next7 dtcc dtc_n code7 vdd vss retimer_dff
xcode6_reg next6 dtcc dtc_n code6 vdd vss retimer_dff
xcode5_reg next5 dtcc dtc_n code5 vdd vss retimer_dff
xcode4_reg next4 dtcc dtc_n code4 vdd vss retimer_dff
xcode3_reg next3 dtcc dtc_n code3 vdd vss retimer_dff
xcode2_reg next2 dtcc dtc_n code2 vdd vss retimer_dff
xcode1_reg next1 dtcc dtc_n code1 vdd vss retimer_dff
xcode0_reg next0 dtcc dtc_n code0 vdd vss retimer_dff

* ------------------------------------------------------------------ Gray count
* 000 001 011 010 110 111 101 100. gray0 takes gray2 xnor gray1, and gray0
* selects gray1 and gray2 between holding and taking the bit beside them.
xgray0_reg gray0_next divc divc_n gray0 vdd vss retimer_dff
xgray1_reg gray1_next divc divc_n gray1 vdd vss retimer_dff
xgray2_reg gray2_next divc divc_n gray2 vdd vss retimer_dff
* 0.3/0.42 um inverters, pass gate selects and one data input
xgray0_inv_p   gray0_n      gray0        vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xgray0_inv_n   gray0_n      gray0        vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgray1_inv_p   gray1_n      gray1        vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xgray1_inv_n   gray1_n      gray1        vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgray2_inv_p   gray2_n      gray2        vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xgray2_inv_n   gray2_n      gray2        vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgray0_mux gray0_next gray2   gray2_n gray1 gray1_n vdd vss retimer_mux
xgray1_mux gray1_next gray2_n gray1   gray0 gray0_n vdd vss retimer_mux
xgray2_mux gray2_next gray2   gray1   gray0 gray0_n vdd vss retimer_mux

* ------------------------------------------------------------------ sign capture
* Six inverting latches, alternately open while ref is high and low, delay
* each sign by a reference period at every second stage. sign_a closes on the
* reference falling edge, 2 ns after the comparison. Across the window in
* which clk_logic has just fallen, sign_d holds the sign taken one reference
* period earlier and sign_f the one before it.
xsign_a sign_a sign   ref_p refc  vdd vss retimer_latch
xsign_b sign_b sign_a refc  ref_p vdd vss retimer_latch
xsign_c sign_c sign_b ref_p refc  vdd vss retimer_latch
xsign_d sign_d sign_c refc  ref_p vdd vss retimer_latch
xsign_e sign_e sign_d ref_p refc  vdd vss retimer_latch
xsign_f sign_f sign_e refc  ref_p vdd vss retimer_latch
* The output pair loads while ref is low after a falling clk_logic. toggle_mb
* is high from the reference rising edge before that clk_logic edge to the
* one after it. ref_n falls two gates ahead of any change of toggle_mb, so
* the load pulse cannot glitch. refc holds the pulse back until sign_d and
* sign_f have settled.
* nand3, three 0.6 um nmos in series against 0.42 um pmos (352 and 173 uA/um)
xpair_nand_p1  pair_load_n  ref_n        vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpair_nand_p2  pair_load_n  refc         vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpair_nand_p3  pair_load_n  toggle_mb    vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpair_nand_n1  pair_load_n  ref_n        pair_nand1   vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpair_nand_n2  pair_nand1   refc         pair_nand2   vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpair_nand_n3  pair_nand2   toggle_mb    vss          vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpair_load_p   pair_load    pair_load_n  vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xpair_load_n   pair_load    pair_load_n  vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* Static pair, held for a logic period. 0.42/0.64 um output inverters drive
* the logic inputs.
xsigns1_in   signs1_n sign_d    pair_load   pair_load_n vdd vss retimer_c2mos
xsigns1_out_p  signs1       signs1_n     vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xsigns1_out_n  signs1       signs1_n     vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xsigns1_keep signs1_n signs1    pair_load_n pair_load   vdd vss retimer_c2mos
xsigns0_in   signs0_n sign_f    pair_load   pair_load_n vdd vss retimer_c2mos
xsigns0_out_p  signs0       signs0_n     vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xsigns0_out_n  signs0       signs0_n     vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xsigns0_keep signs0_n signs0    pair_load_n pair_load   vdd vss retimer_c2mos

* ------------------------------------------------------------------ reference loss
* Each reference edge, rising or falling, clears the chain with a low pulse
* on loss_clear_n, ref_p xnor a copy of it delayed by four inverters. Four
* divider edges with no reference edge shift a 1 through to ref_lost.
* Minimum inverters, the middle two at L 0.5 um, where the pmos gives 52 uA/um
* for 5.3 fF/um of gate (lv_pmos table), for a 0.43 ns pulse at tt.
xloss_d1_p     loss_d1      ref_p        vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xloss_d1_n     loss_d1      ref_p        vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloss_d2_p     loss_d2      loss_d1      vdd          vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloss_d2_n     loss_d2      loss_d1      vss          vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloss_d3_p     loss_d3      loss_d2      vdd          vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloss_d3_n     loss_d3      loss_d2      vss          vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloss_d4_p     loss_d4      loss_d3      vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xloss_d4_n     loss_d4      loss_d3      vss          vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloss_pulse loss_clear_n ref_p loss_d1 loss_d4 loss_d3 vdd vss retimer_mux
xloss_clear_p  loss_clear   loss_clear_n vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xloss_clear_n  loss_clear   loss_clear_n vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* First stage, D tied high, so its master is one pull-up while div is low.
* The 0.5 um clear nmos wins against the 0.3 um pull-up (176 against 52 uA).
xloss1_load    loss1_a      divc         vdd          vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloss1_clear   loss1_a      loss_clear   vss          vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloss1_im_p    loss1_ab     loss1_a      vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xloss1_im_n    loss1_ab     loss1_a      vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xloss1_keep_p  loss1_a      loss1_ab     vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloss1_keep_n  loss1_a      loss1_ab     vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloss1_s_n     loss1_b      divc         loss1_ab     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloss1_s_p     loss1_b      divc_n       loss1_ab     vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xloss1_clear_b loss1_b      loss_clear_n vdd          vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xloss1_out_p   loss1        loss1_b      vdd          vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xloss1_out_n   loss1        loss1_b      vss          vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xloss1_keep_b_p loss1_b      loss1        vdd          vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloss1_keep_b_n loss1_b      loss1        vss          vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloss2 loss1 divc divc_n loss_clear loss_clear_n loss2    vdd vss retimer_clear_dff
xloss3 loss2 divc divc_n loss_clear loss_clear_n loss3    vdd vss retimer_clear_dff
xloss4 loss3 divc divc_n loss_clear loss_clear_n ref_lost vdd vss retimer_clear_dff

* ------------------------------------------------------------------ wiring
* wire load estimate
cw_ref_n        ref_n        vss 3f
* wire load estimate
cw_ref_p        ref_p        vss 6f
* wire load estimate
cw_refc         refc         vss 4f
* wire load estimate
cw_div_n        div_n        vss 4f
* wire load estimate
cw_divm         divm         vss 4f
* wire load estimate
cw_divc         divc         vss 8f
* wire load estimate
cw_divc_n       divc_n       vss 8f
* wire load estimate
cw_dtc_n        dtc_n        vss 8f
* wire load estimate
cw_dtcc         dtcc         vss 8f
* wire load estimate
cw_select       select       vss 16f
* wire load estimate
cw_select_n     select_n     vss 16f
* wire load estimate
cw_loss_clear_n loss_clear_n vss 3f

.ends code_retimer
