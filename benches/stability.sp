veedaz stability: autozero loop and common-mode loop of the preamp

* supplies and reference
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
xbias1 vdd 0 ib1 ok1 bias
xbias2 vdd 0 ib2 ok2 bias
xbias3 vdd 0 ib3 ok3 bias

* phase levels of the autozero phase
vph1 phi1 0 {vdd}
vph1b phi1_b 0 0
vph2 phi2 0 0
vph2b phi2_b 0 {vdd}
vpr pr 0 0
vprb pr_b 0 {vdd}

* autozero loop, opened at the preamp inputs
xcp gp bp 0 azcap
xcm gm bm 0 azcap
xsw_tap vref bp phi2 phi2_b vdd 0 switch
xsw_refp vref bp phi1 phi1_b vdd 0 switch
xsw_cmp vref bm phi2 phi2_b vdd 0 switch
xsw_refm vref bm phi1 phi1_b vdd 0 switch
xsw_fbp om gp phi1 phi1_b vdd 0 switch
xsw_fbm op gm phi1 phi1_b vdd 0 switch
lbrkp gp ginp 1e6
lbrkm gm ginm 1e6
cinjp ginp injp 1
cinjm ginm injm 1
vinjp injp 0 dc 0 ac 0.5
vinjm injm 0 dc 0 ac 0.5 180
xpre vdd 0 ib1 ginp ginm op om pr pr_b cm cm preamp
xlat vdd 0 op om 0 dec latch
* the opened inputs keep their load through a second preamp
xload vdd 0 ib2 gp gm lop lom pr pr_b lcm lcm preamp

* common-mode loop, opened between sense and load gates
* inputs follow the outputs at dc as in autozero and are held at ac
lfbp com cginp 1e6
lfbm cop cginm 1e6
chp cginp 0 1
chm cginm 0 1
xcmp vdd 0 ib3 cginp cginm cop com pr pr_b csense cgate preamp
lbrkc csense cgate 1e6
cinjc cgate injc 1
vinjc injc 0 dc 0 ac 1
xlat2 vdd 0 cop com 0 dec2 latch

.control
set num_threads=1
ac dec 40 1k 1g

* autozero loop
let taz = -(v(gp) - v(gm)) / (v(ginp) - v(ginm))
meas ac az_ugf_hz when vm(taz) = 1 fall=1
if az_ugf_hz = 0
  echo "autozero loop never reaches unity"
  quit 1
end
let az_phase = 180 / pi * cph(taz)
meas ac az_phase_ugf find az_phase at=az_ugf_hz
let az_gain_db = db(vm(taz)[0])
let az_phase_dc = az_phase[0]
echo "autozero_phase_dc_deg = $&az_phase_dc"

* common-mode loop
let tcm = -v(csense) / v(cgate)
meas ac cm_ugf_hz when vm(tcm) = 1 fall=1
if cm_ugf_hz = 0
  echo "common-mode loop never reaches unity"
  quit 1
end
let cm_phase = 180 / pi * cph(tcm)
meas ac cm_phase_ugf find cm_phase at=cm_ugf_hz
let cm_gain_db = db(vm(tcm)[0])

let autozero_pm_deg = 180 + az_phase_ugf
let cmfb_pm_deg = 180 + cm_phase_ugf
let autozero_ugf_mhz = az_ugf_hz / 1e6
let cmfb_ugf_mhz = cm_ugf_hz / 1e6
echo "autozero_pm_deg = $&autozero_pm_deg"
echo "autozero_ugf_mhz = $&autozero_ugf_mhz"
echo "autozero_dc_gain_db = $&az_gain_db"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_dc_gain_db = $&cm_gain_db"
rusage time
.endc
.end
