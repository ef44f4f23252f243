from schgen import Cell

cell = Cell("phasegen")
for name, direction in (("vdd", "io"), ("vss", "io"), ("clk", "in"),
                        ("phi1", "out"), ("phi1_b", "out"), ("phi1e", "out"), ("phi1e_b", "out"),
                        ("phi2", "out"), ("phi2_b", "out"), ("pr", "out"), ("pr_b", "out"),
                        ("lc", "out")):
    cell.port(name, direction)


def nmos(name, d, g, s, W=0.42, L=0.15, note=""):
    cell.nfet(name, d, g, s, "vss", W=W, L=L, note=note)


def pmos(name, d, g, s, W=0.42, L=0.15, note=""):
    cell.pfet(name, d, g, s, "vdd", W=W, L=L, note=note)


def inverter(name, a, y, Wn=0.42, Wp=0.42, L=0.15, note=""):
    nmos(f"MN{name}", y, a, "vss", W=Wn, L=L, note=note)
    pmos(f"MP{name}", y, a, "vdd", W=Wp, L=L)


def nor2(name, a, b, y):
    stack = f"{name.lower()}_stack"
    nmos(f"MN{name}A", y, a, "vss", note="minimum")
    nmos(f"MN{name}B", y, b, "vss")
    pmos(f"MP{name}A", stack, a, "vdd", W=0.84, note="doubled for the stack")
    pmos(f"MP{name}B", y, b, stack, W=0.84)


def nand3(name, a, b, c, y):
    upper, lower = f"{name.lower()}_stack1", f"{name.lower()}_stack2"
    nmos(f"MN{name}A", y, a, upper, W=0.84, note="doubled for the stack")
    nmos(f"MN{name}B", upper, b, lower, W=0.84)
    nmos(f"MN{name}C", lower, c, "vss", W=0.84)
    pmos(f"MP{name}A", y, a, "vdd", note="minimum")
    pmos(f"MP{name}B", y, b, "vdd")
    pmos(f"MP{name}C", y, c, "vdd")


def pair(name, node, true, complement):
    inverted, passed = f"{name.lower()}_inverted", f"{name.lower()}_passed"
    inverter(f"{name}I", node, inverted, note="minimum")

    # the always-on gate stands in for the inverter of the other branch
    nmos(f"MN{name}T", passed, "vdd", node, note="matches the inverter delay")
    pmos(f"MP{name}T", passed, "vss", node)

    inverter(f"{name}D", inverted, true, Wp=0.84, note="output driver")
    inverter(f"{name}E", passed, complement, Wp=0.84)


def falling_delay(name, a, y, L, C, note):
    starved, timing = f"{name.lower()}_starved", f"{name.lower()}_timing"

    # long always-on pfet starves the rise of the timing node
    pmos(f"MP{name}S", starved, "vss", "vdd", L=L, note=note)
    pmos(f"MP{name}A", timing, a, starved)
    nmos(f"MN{name}A", timing, a, "vss")
    cell.mim(f"C{name}", timing, "vss", W=C, L=C, note="timing capacitor")
    inverter(f"{name}B", timing, y, L=1, note="long l limits crowbar on the slow ramp")


# clock input and latch clock
inverter("CKB", "clk", "ckb", note="minimum")
inverter("CK", "ckb", "ck", note="minimum")
inverter("LC", "ckb", "lc", Wp=0.84, note="lc leads every phase")

# autozero phases
nor2("A1", "ckb", "phi2_held", "phi1e_core")
pair("P1E", "phi1e_core", "phi1e", "phi1e_b")
falling_delay("D1", "phi1e", "phi1e_held", L=6, C=3.5, note="phi1 falls 13 ns after phi1e")
nor2("B1", "phi1e_core", "phi1e_held", "phi1_core_b")
pair("P1", "phi1_core_b", "phi1_b", "phi1")

# compare phase
# phi2 opens only after the latch has decided, so the charge of its switches
# never reaches the bottom plates while the latch is still resolving.
falling_delay("H2", "ckb", "ckb_late", L=6, C=3.5, note="phi2 held 13 ns past lc")
inverter("CKL", "ckb_late", "ck_late", note="minimum")
falling_delay("G1", "phi1", "phi1_held", L=9, C=4.5, note="27 ns non-overlap gap")
nor2("C2", "ck_late", "phi1_held", "phi2_core")
pair("P2", "phi2_core", "phi2", "phi2_b")
falling_delay("G2", "phi2", "phi2_held", L=9, C=4.5, note="27 ns non-overlap gap")

# preamp output reset
falling_delay("R", "phi2_b", "pr_end_b", L=8, C=6.5, note="pr stays high about 50 ns into phi2")
nand3("RS", "ckb", "phi1_b", "pr_end_b", "pr_core_b")
pair("PR", "pr_core_b", "pr_b", "pr")

# wiring
for net in ("ckb", "ck", "ck_late", "phi1e_core", "phi1_core_b", "phi2_core", "pr_core_b", "phi1_held", "phi2_held", "phi1e_held", "pr_end_b"):
    cell.wire(f"C{net.upper()}", net, "vss", "2f", note="local wire")
