# The sizer's grid: fc against the unit current. Each point sizes designs/lowpass1.toml with
# its fc_hz and i_unit and without its candidate lists (loops, w_sh, w_sh2, w_b2), so that
# the sizer searches every construction that designs/gmid.toml sweeps and its own default
# widths. `expect` is "sized" or the bound that the error names first; a point that fails is
# a listed miss, and `reason` says why. Outcomes of `ilogsizer size` on 2026-12-23.

[[point]]
fc_hz = 25e3
i_unit = 25e-9
expect = "vds margin (M2) at ff 85 degC"
reason = "at a quarter of the drawn current the shunts, cascodes and MSH2 held at the least width (0.4 um) run denser than drawn, and the narrow devices carry less current per width; M2 leaves saturation at ff 85 degC and MIN's gate falls under 20 mV"

[[point]]
fc_hz = 25e3
i_unit = 100e-9
expect = "sized"
reason = "three 1 um segments, C1 as three MIM units of 65.15 um over the devices, 17,967 um^2"

[[point]]
fc_hz = 25e3
i_unit = 200e-9
expect = "area at all"
reason = "C1 of 39 pF alone takes 26,000 um^2 of MIM; its near-square array over the devices makes a 32,066 um^2 box"

[[point]]
fc_hz = 100e3
i_unit = 25e-9
expect = "vds margin (MSHO) at tt 27 degC"
reason = "as at 25 kHz: the FVF shunts at the least width set X1 and XO low, and the followers leave saturation"

[[point]]
fc_hz = 100e3
i_unit = 100e-9
expect = "sized"
reason = "three 1 um segments (w_sh2 1.5 um, w_b2 6 um), 6,931 um^2"

[[point]]
fc_hz = 100e3
i_unit = 200e-9
expect = "sized"
reason = "single 1 um devices, C1 as two MIM units of 55.86 um over the devices, 12,528 um^2"

[[point]]
fc_hz = 400e3
i_unit = 25e-9
expect = "pole at IIN / fc at tt 27 degC"
reason = "the pole at IIN stays near 2.6 fc, where 15 fc is asked: C1 is 0.3 pF against M2's well junction and MCI's gate on IIN"

[[point]]
fc_hz = 400e3
i_unit = 100e-9
expect = "pole at IIN / fc at tt 27 degC"
reason = "the pole at IIN reaches 8.2 fc at best (single short devices), where 15 fc is asked"

[[point]]
fc_hz = 400e3
i_unit = 200e-9
expect = "pole at IIN / fc at tt 27 degC"
reason = "the pole at IIN reaches 9.4 fc at best, where 15 fc is asked"
