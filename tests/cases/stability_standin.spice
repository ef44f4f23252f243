* ideal stand-ins with two-pole loops of known phase margin
.param diff_gain=1000
.param diff_pole1=10k
.param diff_pole2=20meg
.param cm_gain=300
.param cm_pole1=100k
.param cm_pole2=60meg

.subckt bias vdd vss ibias bias_ok
rok bias_ok vdd 1
rib ibias vss 1meg
.ends

* differential gain and output common mode, each through two poles
.subckt amplifier vss inp inm cmfb outp outm cmsense
ed1 d1 vss inp inm {diff_gain}
rd1 d1 d2 1k
cd1 d2 vss {1 / (6.283185307 * 1k * diff_pole1)}
ed2 d3 vss d2 vss 1
rd2 d3 d4 1k
cd2 d4 vss {1 / (6.283185307 * 1k * diff_pole2)}
bc1 c1 vss v = -cm_gain * (v(cmfb) - 0.9)
rc1 c1 c2 1k
cc1 c2 vss {1 / (6.283185307 * 1k * cm_pole1)}
ec2 c3 vss c2 vss 1
rc2 c3 c4 1k
cc2 c4 vss {1 / (6.283185307 * 1k * cm_pole2)}
bp outp vss v = 0.9 + v(c4) + v(d4) / 2
bm outm vss v = 0.9 + v(c4) - v(d4) / 2
bsense cmsense vss v = (v(outp) + v(outm)) / 2
.ends

* capacitors, bottom-plate switches and feedback switches around the amplifier
* The switches are conductances of 1 S or 1 pS, because ngspice's own switch
* element is open in an ac analysis.
.subckt plates vss vtap vref phi1 phi1e phi2 op om gp gm
cp gp bp 2p
cm gm bm 2p
btap vtap bp i = (v(vtap) - v(bp)) * (v(phi2) > 0.9 ? 1 : 1e-12)
brefp vref bp i = (v(vref) - v(bp)) * (v(phi1) > 0.9 ? 1 : 1e-12)
bcmp vref bm i = (v(vref) - v(bm)) * (v(phi2) > 0.9 ? 1 : 1e-12)
brefm vref bm i = (v(vref) - v(bm)) * (v(phi1) > 0.9 ? 1 : 1e-12)
bfbp om gp i = (v(om) - v(gp)) * (v(phi1e) > 0.9 ? 1 : 1e-12)
bfbm op gm i = (v(op) - v(gm)) * (v(phi1e) > 0.9 ? 1 : 1e-12)
.ends

* autozero loop opened at the amplifier's inputs
.subckt comparator_az vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec
+ gp gm ginp ginm
xamp vss ginp ginm cm op om cm amplifier
xplates vss vtap vref phi1 phi1e phi2 op om gp gm plates
vdec dec vss 0
.ends

* common-mode loop opened between sense and load gates
.subckt comparator_cm vdd vss ibias vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc dec
+ gp gm cm op om ginp ginm cgate
xamp vss ginp ginm cgate op om cm amplifier
xplates vss vtap vref phi1 phi1e phi2 op om gp gm plates
vdec dec vss 0
.ends
