# Review table

The project's one table of review findings: R1 to R23 from the design review of the architecture
(three rounds), the three cases of the second review of the plan, and S1 to S6 from the review of
lowpass1's stacked cell. Each row gives the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and where it stands. Figures name their run; "signoff run"
means `signoff run signoff/lowpass1.toml` on the extracted netlist with the wells' junctions.

Severities: *blocks* (a specification row fails or cannot be built), *margin* (a rule of the plan
or a margin is missed, no row fails), *note*.

| id | finding | failing case | severity | fix, or the reason for none | test or run that covers it | state |
| --- | --- | --- | --- | --- | --- | --- |
| R1 | IC limit against saturation of the diodes | at IC 0.3 a gain of two reads 1.2 dB low; saturation at ff 85 degC needs about 1 uA per square | blocks | IC <= 0.05 for MIN, M2, M3, MOUT at every corner and bench setting; level-shifted diodes; VDS >= 4 UT + 30 mV for every saturated device | tests/sizer.rs (each bound just past its limit, IC at the x2 setting just past it); op bench rows vds_margin, vds_margin_ff_cold, vds_margin_fc_low, vds_margin_x2 | IC 0.048 at worst (ss -40 degC); vds_margin 32.3 mV worst (ff 85 degC), 44.4 mV at ff -40 degC; at the fc_low and x2 settings the margin is missed (S1, S2, pending) |
| R2 | input and output devices on one shifted source node | a 1.2 uA holder gives at most 22 dB at 1 MHz | blocks | lowpass1's input and output sources sit on VSS; the shifts are in the gate paths | netlist/lowpass1.spice; netlist/lowpass2.spice (the compiler's input and output cells); lowpass2's att_1mhz at schematic level | lowpass1 and lowpass2's core by construction (MIN, MOUT, MSE and MSD on VSS); att_1mhz 34.48 to 46.45 dB on the core's schematic, missed at -40 degC with RC low (signoff run of 2026-12-23) |
| R3 | parasitic poles and the wells' junctions on the state nodes | two loop poles at 10 fc put f3db 12 % high; a 0.3 pF junction moves fc 5 to 9 % | blocks | the sizer counts M3's junction and the gates on N5 (a follower's as Cgg - Cgs) and holds the pole at IIN at 15 fc; H(s) with every pole comes with the second-order sizer | docs/sizer.md (hand calculation); fc_track 1.035 / 1.038 / 1.037 (signoff run of 2026-12-23); lowpass2's H(s) from the compiler's cell equations, f3db_track 1.024 / 0.986 / 0.995 on the core's schematic (docs/compiler.md) | open for lowpass2: the compiler's H(s) counts no parasitic pole or junction (issue 19) |
| R4 | planted faults that miss their row | opening C2 of a C1 = C2 design leaves f3db near 93 kHz | blocks | lowpass2's faults, as the plan states them | not covered: lowpass2's layout is not built (issue 21); its compiled core has C1 = 2 C2 (docs/compiler.md), the case the fix names | not built |
| R5 | the kit's KLayout LVS deck never runs | no array can be shown clean on it | blocks | a 'tool:' row and an own run_lvs.py step on each array | `make klvs` in make check runs the kit's run_lvs.py on mirrors against its netlist (CDL form, dummies left out because the deck purges shorted devices); tests/klvs.rs shows a netlist with one finger or one unit missing fails it (docs/klvs.md) | built; pending ilogsizer:klayout_lvs (tool:) |
| R6 | a bent rppd extracts long | 137 bends put R 10 % high, tt_rchigh f3db 69.8 kHz | blocks | straight segments joined in Metal1 | not covered: lowpass1 has no resistor (PTAT reference not built) | not built |
| R7 | mismatch budgets without margin | a predicted 0.47 dB gives a 40-sample sigma over 0.5 dB about one time in four | margin | the sizer predicts the DC gain's sigma; mismatch area into the bias mirrors | tests/sizer.rs holds the prediction (0.578 dB at tt) within 15 % of the 200-sample run (0.555 dB; 0.505 dB over 40, runs of 2026-12-23) | open for lowpass2: lowpass1 alone is at 0.5 dB (S6); the budget of two cells and the gain mirror predicts 0.819 dB (docs/sizer.md). The arrays' units are sized for 1.3 % on a 1:1 output: mirrors' ratio_sigma read 1.369 % (pMOS) and 1.220 % (nMOS) over 40 samples against 1.299 % and 1.300 % predicted (signoff run of 2026-12-23, docs/mirrors.md) |
| R8 | the fc code leaves the sized region | a 4x code step gives 3.1 to 3.45x in fc; the low code drops VGS by n UT ln 4 | blocks | every limit at every code | the sizer checks IC at every bench setting; the VDS rows at the fc_low setting (S1) | open: S1 shows the VDS limit missed at a quarter of the bias |
| R9 | CI bound of 60 minutes on 2 cores | 157 runs for lowpass2, about 45 minutes on 2 cores | margin | a budget table timed under taskset -c 0-1 | docs/ci-budget.md: 122 s on 2 cores (commit 990a6ea) | met for lowpass1 |
| R10 | the first step was too large | eight to ten issues in one | note | steps of about three hours | the issues as filed | done |
| R11 | Magic leaves out the isolated well's junction | 0.26 fF extracted where the isolbox model gives 70 fF | blocks | `ilogsizer wells` adds each junction to Magic's netlist; a 'tool:' pending row | pending lowpass1:pex:well_junction; docs/sizer.md (the pole with and without the junctions) | stand-in built; its bias dependence over the corners is not modelled |
| R12 | VDS dependence in weak inversion | the thesis's figure 4.2 mapped one to one gave +5.9 dB at tt 27 degC | blocks | loop devices behind cascodes at matched VDS; stacks, whose current moves 1.10x from 0.2 to 1.1 V against 1.63x for a single 3 um device | gain_track +0.006 / -0.207 / +0.066 dB (signoff run of 2026-12-23) and at every crossing (docs/lowpass1.md); op bench prints loop_dvds_mv | met; the sizer's own figure of this error is off at ff 85 degC (docs/sizer.md) |
| R13 | the followers' gate capacitance counted whole | the 15 fc pole rule then needs 104 to 146 nA where supply allows 87 | margin | the sizer counts a follower's Cgd and drain overlap whole and the rest of its Cgg, with the source overlap, by gds / (gm + gds); the report gives lowpass2's budget and the window of unit current that supply, sigma and the pole rule leave | tests/shift.rs: the AC input-admittance run of XMSH1's FVF (3.33 fF at 100 kHz) against the sizer's 3.15 fF, within 30 %; docs/lowpass1-sizing.md (window, generated in CI) | met for the model; the window of lowpass1's cell is empty: sigma needs 268 nA, the supply allows 100 nA (docs/sizer.md) |
| R14 | the reference's own errors go into fc_formula and fc_drift | a start-up device raises I R by 9.2 % at ff 85 degC | blocks | matched VDS in the reference; the start-up device's off-current bounded | not covered: PTAT reference not built | not built |
| R15 | stacks not in the tables; a loop that mixes constructions | stacked MIN and MOUT with single M2 and M3 give a gain of two of 2^0.968 | blocks | `ilogsizer gmid` sweeps the 3 x 1 um nMOS and 2 x 9 um pMOS stacks as devices of their own; every loop device is a 3 x 1 um stack; the sizer refuses a mixed loop | tests/gmid_second.rs (a point of each stack against ngspice); tests/sizer.rs (a_loop_of_mixed_construction_is_refused); gain_track_x2 after extraction | met: gain_track_x2 -0.315 / -0.471 / -0.091 dB (signoff run of 2026-12-23) |
| R16 | easing the IC limit needs a gain prediction | at the old x2 setting MOUT sat at IC 0.06 to 0.13 | blocks | IC <= 0.05 at every bench setting; the ac bench's settings keep IOUT at 100 nA; the sizer reports the gm/ID part of the x2 error | tests/sizer.rs (IC at x2 just past the limit; the bench's settings against the design's; the x2 gm/ID error against ngspice, -0.204 against -0.194 dB at ss -40 degC) | met for IC; VDS at the settings is S1 and S2 |
| R17 | no route to the area row | lowpass1 used 18,819 um^2 outside its MIM for one state | blocks | a floorplan per state before lowpass2 is drawn | the floorplan of docs/lowpass1.md (four rows around one channel, the capacitor over the devices, shared ring walls): lowpass1 drawn in 7,319 um^2; the budget report's area line, two sections, the reference and the arrays at the tiler's packing, 25,563 um^2 (docs/sizer.md) | met in the budget (4,437 um^2 to spare); lowpass2 is not drawn |
| R18 | matching area on the FVF nodes is bounded by the input loop's stability | MIN and MOUT at twice their gate area peak G1 by 11.7 and 12.1 dB near 2 MHz; the shifts at four times theirs by 10.5 and 11.6 dB | blocks | the sizer models the input loop and holds G1's peaking over IIN to 1 dB at every corner and temperature, with the compensation sized with the areas | not covered here: the sizer over cell kinds (issue 19) models the loop; an own gated row of G1's peaking at schematic level (issue 20) and after extraction (issue 21) | not built; lowpass2's core runs at lowpass1's sizes, whose G1 peaks 0.9 / 0.7 / 2.1 dB (the review's run) |
| R19 | the attenuation row leaves no room for the input loop's lift | lowpass1's IOUT at 1 MHz lies 0.8 to 2.0 dB over a first-order response of its f3db; a 93 kHz design at 116 kHz reads 35.4 dB | blocks | the input loop damped to 0.5 dB of excess at 1 MHz; the sizer predicts att_1mhz with the loop and sets fc_nom from it | lowpass2's core at schematic level: att_1mhz at all 27 corner points, at 85 degC with cap_cmim low 41.99 dB (tt) and 42.37 dB (ff); bw_shape_ff_hot reads the lift as 1.46 dB over a Butterworth at ff 85 degC (signoff run of 2026-12-23, docs/compiler.md); the sizer's prediction with the loop is issue 19's, after extraction issue 21's | open: att_1mhz 34.48 dB at -40 degC with RC low (bias at pins), bw_shape_ff_hot missed (pending) |
| R20 | the fc codes cannot be sized with these cells | no 5:1 span of the biases keeps every VDS margin at ss -40 and ff 85 degC | blocks | a code is offered only where every limit holds; tune_ratio prints the span that results | not covered here: the sizer's codes (issue 19) and the op bench at the lowest and highest code (issue 20) | not built; lowpass2's core has no B1:B0 pins |
| R21 | bias units at IC up to 10 do not fit the pMOS outputs at ss -40 degC | a pMOS unit at IC 3.4 lets its cascoded output rise only to 0.58 V | blocks | nMOS units at IC 1 or more, pMOS at IC 2 or less or with a low-voltage cascode; every output's margin checked | not covered here: the bias distribution (issue 20), ratio_err_pins on the new arrays | not built; mirrors:spec:ratio_err_pins pending |
| R22 | the reference's output copy spreads IREF | extracted ptat: IREF sigma 4.14 % over 40 samples, 1.38 % in R | blocks | the output copy sized as a matched unit; an own Monte Carlo row holds IREF's sigma to 1.5 % | not covered here: ptat's Monte Carlo row and the hand analysis (issue 20) | not built |
| R23 | the kit's KLayout LVS runs on the arrays only | a PolyRes marker pulled 0.1 um survives drc and Magic's lvs | blocks | the kit's KLayout LVS on every block with a layout | not covered here: `make klvs` on lowpass1 and ptat (issue 20) and on lowpass2 when drawn (issue 21) | not built; the arrays only (ilogsizer:klayout_lvs) |
| Case 1 | the input device clips at ff 85 degC | THD -31.8 dB on a sine of half the bias, the gate at 3.1 mV (signoff run of 2026-12-22) | blocks | the loop devices are stacks of three 1 um segments | row thd_half_bias | met: -53.4 / -52.4 / -47.9 dB (signoff run of 2026-12-23), -49.9 dB or better at every crossing |
| Case 2 | nothing holds the response to a Butterworth | a lowered f0 and a cut Id peak the response while every row passes | blocks | an own gated row in lowpass2 | written into lowpass2's pending row | not built |
| Case 3 | the output is right only at the bench's IOUT voltage | an uncascoded output moves its current with the load | blocks | the output cascode XMCO; IOUT range 0.5 to 1.1 V | row gain_iout_span | met: 0.031 / 0.027 / 0.034 dB (signoff run of 2026-12-23) |
| S1 | the followers and the loop lose saturation at the fc_low setting | IIN, I01, I02 = 100, 25, 25 nA: vds_margin -17.9 / -10.0 / -33.2 mV at tt 27, ss -40, ff 85 degC (XMSH1 at tt and ss, XM2 at ff 85 degC); fc_track_low still holds | margin | none in this issue: the followers' bias follows I02; a bias pin for them mended the followers (+66 mV at tt) but not XM2 at ff 85 degC (-24 mV), whose VGS is near 0 at a quarter of the bias; shifts large enough there cost the headroom at ss -40 degC that the stacks took; it belongs with the sizer's whole input range and lowpass2's codes | row vds_margin_fc_low (pending); the review's op sweep | open |
| S2 | the input side at the x2 setting at ff 85 degC | IIN 50 nA: XMF2C at 3.4 mV over 4 UT, XMIN at 23.6 mV; the FVF's loop gain falls (X1 transimpedance 7.3 Mohm against 4.5 kohm at ss -40 degC), a step at IIN overshoots 39 % | margin | none in this issue: XMIN's gate sits at 25 mV and XMF2D's diode cannot sit lower than a few mV; a higher V(IIN) costs XMF3's headroom at ss -40 degC | row vds_margin_x2 (pending); the review's op and step sweeps | open |
| S3 | the followers and XMF3 at the sine's peak | tran bench, IIN peak 150 nA: XMSH1's VDS - 4 UT down to 16.0 mV at ff -40 degC; XMF3 27.1 mV at ss -40 degC | note | the shunts became two 6 um segments (the review ran the cell before that change, when XMSH1 read 26.8 mV at ff -40 degC even at rest); the rule is stated for operating points, and THD holds at -47.9 dB or better | row vds_margin_ff_cold (44.4 mV at rest); thd_half_bias; the review's tran sweep re-run on the extracted netlist of commit bd2394e (15 corners, IOUT at 0.5 and 1.1 V): XMSH1's least over the sine 33.6 mV (ff -40 degC), XMF3's 27.7 mV (ss -40 degC); at ff 85 degC the trough takes XMF2C to 3.2 mV and XMF1C to 7.6 mV, the mechanism of S2 | mended for XMSH1; XMF3 at the peak and the trough at ff 85 degC open (as S2) |
| S4 | the M2 diode loop is underdamped | V(T2) peaks 6 to 7 dB over its low-frequency value at the nominal setting, 9.5 dB at ss -40 degC fc_low; a step at ss 27 degC fc_low rings at about 230 kHz (+67 % on T2, +32 % on IIN) | margin | none in this issue: IOUT shows no peaking to 100 MHz and no overshoot over 0.05 % at every corner and setting; more current in XMSH2 (XMB2 is a quarter of its diode) lifts T2 at ss -40 degC (in the bias-pin study, XMSH2 at its bias diode's full current put T2 at 1.12 V and the gain at -1.45 dB there) | the review's AC and step sweeps | open |
| S5 | gain_track_x2 has little margin and moves with IOUT | -0.471 dB at ss -40 degC at IOUT 0.6 V (the bench's); -0.492 dB at 0.5 V in the review's run | margin | its parts are the gm/ID ratio at a 2:1 density (-0.20 dB, what the IC limit leaves), XMF3 at low VSD (-0.13 dB) and the followers' VDS (-0.1 dB) (docs/lowpass1.md); no size found mends one without another (nine attempts, docs/lowpass1.md) | row gain_track_x2 at every corner; the crossings run | met, with 0.029 dB to spare |
| S6 | the gain's mismatch spread | 40 seeds at ss -40 degC in the review's run: x2 gain mean -0.549 dB, sigma 0.65 dB; at tt sigma 0.50 dB | note | lowpass1 has no mismatch row; lowpass2's gain_sigma (0.5 dB) needs more area in the shifts and mirrors (R7) | signoff sim --samples 40 and 200 at tt (docs/sizer.md) | open for lowpass2 |

What held in the review of the stacked cell (15 corners: tt, ss, ff, sf, fs at -40, 27 and
85 degC): idd_total 0.778 to 0.793 uA (0.845 uA at the sine's peak); gain_iout_span 0.025 to
0.036 dB; thd_half_bias -49.4 to -55.5 dB; IOUT's step response and AC response; start-up from 45
supply ramps (1, 10 and 100 us) and 60 starts from four wrong initial states, every node within
0.05 mV of its operating point. Not run in that review: fc at the crossings on the sizer's side, RC
corners, other supplies, a broken-loop phase margin, noise.
