from schgen import Cell

cell = Cell("preamp")
cell.port("vdd", "io")
cell.port("vss", "io")
cell.port("ibias", "in")
cell.port("inp", "in")
cell.port("inm", "in")
cell.port("outp", "out")
cell.port("outm", "out")
cell.port("pr", "in")
cell.port("pr_b", "in")
cell.port("cmsense", "out")
cell.port("cmfb", "in")

# tail mirror
cell.nfet("MN_diode", "ibias", "ibias", "vss", "vss", W=2, L=2, note="1 uA from the bias cell")
cell.nfet("MN_tail", "tail", "ibias", "vss", "vss", W=16, L=2, nf=8,
          note="8 uA, long for output resistance")

# input pair
cell.nfet("MN_inp", "outm", "inp", "tail", "vss", W=5, L=1, model="nfet_01v8_lvt",
          note="small gate, so the tap settles behind Cp")
cell.nfet("MN_inm", "outp", "inm", "tail", "vss", W=5, L=1, model="nfet_01v8_lvt")

# loads
cell.pfet("MP_loadp", "outp", "cmfb", "vdd", "vdd", W=4, L=2, model="pfet_01v8_lvt",
          note="lvt sets the output near 0.8 V at ss_cold")
cell.pfet("MP_loadm", "outm", "cmfb", "vdd", "vdd", W=4, L=2, model="pfet_01v8_lvt")

# common-mode sense, tied to cmfb outside so the loop can be opened in test
cell.res("R_cmp", "outp", "cmsense", "vss", 1500, model="res_high_po_0p35",
         note="1.5 MOhm, light against the output resistance")
cell.res("R_cmm", "outm", "cmsense", "vss", 1500, model="res_high_po_0p35")
cell.mim("C_cmp", "outp", "cmsense", 10, 10, note="bypass for the cmfb pole, sets tau near 150 ns")
cell.mim("C_cmm", "outm", "cmsense", 10, 10)

# output reset
cell.nfet("MN_pr", "outp", "pr", "outm", "vss", W=1, L=0.15, model="nfet_01v8_lvt",
          note="small, outputs sit near 1 V")
cell.pfet("MP_pr", "outp", "pr_b", "outm", "vdd", W=2, L=0.35, model="pfet_01v8_lvt")

# wire estimates
cell.wire("C_outp", "outp", "vss", "9f", note="with the route to the latch")
cell.wire("C_outm", "outm", "vss", "9f")
cell.wire("C_inp", "inp", "vss", "4f")
cell.wire("C_inm", "inm", "vss", "4f")
cell.wire("C_tail", "tail", "vss", "3f")
cell.wire("C_cmsense", "cmsense", "vss", "3f")
