veedaz stability: autozero loop and common-mode loop of the drawn preamp
@INCLUDES@

* supplies and reference
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
cdec vdd 0 100p
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
vtapsrc tap_src 0 {vref}
rtap tap_src vtap 180k
xbias1 vdd 0 ib1 ok1 bias
xbias2 vdd 0 ib2 ok2 bias

* phase levels of the autozero phase, latch in reset
vph1 phi1 0 {vdd}
vph1b phi1_b 0 0
vph1e phi1e 0 {vdd}
vph1eb phi1e_b 0 0
vph2 phi2 0 0
vph2b phi2_b 0 {vdd}
vpr pr 0 0
vprb pr_b 0 {vdd}
vlc lc 0 0

* autozero loop, opened at the input pair's gates
xaz vdd 0 ib1 vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec1
+ gp gm ginp ginm comparator_az
cdec1 dec1 0 5f
lbrkp gp ginp 1e6
lbrkm gm ginm 1e6
cinjp ginp injp 1
cinjm ginm injm 1
vinjp injp 0 dc 0 ac 0.5
vinjm injm 0 dc 0 ac 0.5 180

* common-mode loop in the compare phase, opened at the load gates
* The outputs then drive the latch alone, the lightest load and the least
* margin. The inputs sit at the outputs' dc level, as after autozero, and
* are held at ac.
vph1c phi1c 0 0
vph1bc phi1c_b 0 {vdd}
vph2c phi2c 0 {vdd}
vph2bc phi2c_b 0 0
xcm vdd 0 ib2 vtap vref phi1c phi1c_b phi1c phi1c_b phi2c phi2c_b pr pr_b lc dec2
+ gp2 gm2 cm2 op2 om2 ginp2 ginm2 cgate2 comparator_cm
cdec2 dec2 0 5f
lfbp om2 ginp2 1e6
lfbm op2 ginm2 1e6
chp ginp2 0 1
chm ginm2 0 1
lplatep gp2 ginp2 1e6
lplatem gm2 ginm2 1e6
lbrkc cm2 cgate2 1e6
cinjc cgate2 injc 1
vinjc injc 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 1g

* autozero loop
let taz = -(v(gp) - v(gm)) / (v(ginp) - v(ginm))
let az_ugf_hz = 0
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
if abs(az_phase_dc) > 90
  echo "autozero loop has positive feedback at dc"
  quit 1
end

* common-mode loop
let tcm = -v(cm2) / v(cgate2)
let cm_ugf_hz = 0
meas ac cm_ugf_hz when vm(tcm) = 1 fall=1
if cm_ugf_hz = 0
  echo "common-mode loop never reaches unity"
  quit 1
end
let cm_phase = 180 / pi * cph(tcm)
meas ac cm_phase_ugf find cm_phase at=cm_ugf_hz
let cm_gain_db = db(vm(tcm)[0])
let cm_phase_dc = cm_phase[0]
if abs(cm_phase_dc) > 90
  echo "common-mode loop has positive feedback at dc"
  quit 1
end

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
