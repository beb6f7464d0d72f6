* Monte Carlo of a 1:1 output of the mirn unit (two sg13_lv_nmos fingers of 10.6 um / 8 um each)
* at tt 27 degC with the kit's mismatch models: 200 samples, seeds 1 to 200, one mc_source each.
* The input diode carries 100 nA; the output's drain is held at 98.1 mV, the diode's voltage
* without mismatch (mos_tt), so that both units see the same VDS to a fraction of a mV.
* Run: the kit's .spiceinit beside this deck, PDK_ROOT set, PDK=ihp-sg13g2; ngspice -b unit_mc.sp
* Prints mean and sigma of the output's error, in percent of the input current.
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
iin 0 g 100n
xa1 g g 0 0 sg13_lv_nmos w=10.6u l=8u ng=1 m=1
xa2 g g 0 0 sg13_lv_nmos w=10.6u l=8u ng=1 m=1
vd d 0 0.0981
xb1 d g 0 0 sg13_lv_nmos w=10.6u l=8u ng=1 m=1
xb2 d g 0 0 sg13_lv_nmos w=10.6u l=8u ng=1 m=1
.control
set num_threads=1
let samples = 200
let errs = vector(samples)
let run = 0
dowhile run < samples
  let seed = run + 1
  setseed $&seed
  mc_source
  op
  let e = 100 * (-i(vd) / 100n - 1)
  * the sample's plot goes with the next mc_source, so the value is kept in const
  set ev = "$&e"
  setplot const
  let errs[run] = $ev
  let run = run + 1
end
let mean = mean(errs)
let sigma = sqrt(mean((errs - mean) * (errs - mean)) * samples / (samples - 1))
print samples mean sigma
.endc
.end
