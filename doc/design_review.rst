Cases from the second review of the plan
========================================

The second review read the plan and the specification. Each case below held for the plan as
written. What the project ran on each, and where it stands, follows the case.

1. The input device clips at ff 85 degC
---------------------------------------

With its source on VSS, the input device carries a current even at VGS = 0, and at ff 85 degC
that current is a large part of the DC input bias, because the IC limit makes the device wide.
It cannot follow a signal current below it. Every binding row is DC or small-signal, so none
would see the clipping.

Run: lowpass1's tran bench (a 10 kHz sine of half the DC input bias on IIN, THD of IOUT) on the
extracted netlist, signoff run of 2026-12-22 on the hand-sized drawing: THD -60.7 dB at
tt 27 degC, -54.3 dB at ss -40 degC and -26.2 dB at ff 85 degC, where the input device's gate
falls to 2.7 mV. On the sized block of the same day: -56.0, -57.6 and -31.8 dB, the gate at
3.1 mV. The case
holds for lowpass1. The project's own row thd_half_bias (at most -40 dB at every corner) gates
it; it is open on signoff/pending until the input and output sources move off VSS. The hand
analysis (docs/lowpass1.md, Numbers) shows why no width or bias mends it with the source on
VSS: the smallest current the device can follow, over the DC bias, is I0 / (Ispec IC), fixed by
the process at a corner; at ff 85 degC it is 0.33 to 0.54 even at the IC limit of 0.05. A
schematic study of the suggested fix (held sources, docs/lowpass1.md) reached -46.6 dB at
ff 85 degC; it was not taken, for its supply current (2.8 uA), a reference shared by the two
sides, and a body effect that the sizer's tables do not describe.

2. Nothing holds the response to a Butterworth
----------------------------------------------

Parasitic capacitance can lower f0 while a cut in Id brings f3db back; the response then peaks
by more than a Butterworth allows, yet every binding row passes. The sizer's aim of maximal
flatness is only its own prediction.

Not run: lowpass2 is not built. The rule is written into lowpass2's row on signoff/pending: when
it is built, an own gated row holds the extracted response to a Butterworth of the same f3db,
up to f3db, at every corner and temperature.

3. The output is right only at the bench's IOUT voltage
-------------------------------------------------------

The plan states no IOUT voltage range, and every bench holds IOUT at 0.6 V. An output device
without a cascode would change its current with the load's voltage (design review R12), by
more than the gain row allows, and no row would see it.

Done in lowpass1: the output device has a cascode (XMCO), the interface states an IOUT range of
0.5 V to 1.1 V (designs/lowpass1.toml, docs/lowpass1.md), and the ac bench measures the DC gain
at both ends. The project's own row gain_iout_span holds the change to 0.1 dB: the signoff run
of 2026-12-22 on the sized block reads 0.081 dB at tt 27 degC, 0.079 dB at ss -40 degC and
0.077 dB at ff 85 degC after extraction. lowpass2 needs the same row when it is built.
