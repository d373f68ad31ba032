# clock_gen schematic writer
import sys

# sizes of the clock, select, buffer and output devices, um
SIZES = {"nand_ck_p": 7.0, "nand_ck_n": 3.5, "ck_p": 7.0, "ck_n": 3.0, "latch_p": 2.0, "latch_n": 0.8,
         "buf_p": 4.0, "buf_n": 1.2, "sel_n": 1.5, "sel_p": 3.0, "out_p": 5.3, "out_n": 2.65,
         "top_p": 2.7, "top_n": 1.35,
         "en_p": 2.0, "en_n": 0.8, "en1_p": 2.0, "en1_n": 1.5, "aoi_p": 2.5, "aoi_n": 1.0,
         "write_p": 1.5, "write_n": 0.6, "keep_p": 1.68, "keep_n": 0.84,
         "hold_p": 1.0, "hold_n": 0.42}

# estimated wiring, fF
WIRING = {"CK": 5, "CKN": 5, "M0": 2, "M1": 2}

HEAD = """T {clock_gen} 0 -700 0 0 0.4 0.4 {}
T {P0 and P1 are double-edge toggles. Each has latch A (open while CLK is low) and latch B (open while CLK is high),
and the output select passes the buffered latch that holds. Each latch input is a static AOI22: the inverse of the
other latch when the enable is high, and the hold level Q (equal to the phase) when it is low. A closed latch is the
selected one, so Q equals its own level and a falling enable leaves its input where it is, because the inverse enable
rises before the enable falls. A rising enable still moves a closed latch's input to its opposite level until the open
latch is written, about 0.3 ns (design notes, open item).
The enable of P0 is PUMP, the enable of P1 is PUMP and BOOST. RUN low blocks CLK at the clock gate.

Each toggle latch has a keeper only for a short window after it closes, until CK delayed by one slow inverter and a
small one has followed (0.12 to 0.15 ns after a CLK rise and 0.29 to 0.80 ns after a CLK fall, ff_hot to ss_cold),
so that a latch caught mid-way at its closing edge is settled while the time steps after the CLK edge are short.
For the rest of the half-period the closed latch holds its level on its own node, about 5 fF, with no loop. A loop of two fast inverters has a second, flipped
solution in any time step much longer than its regeneration time, and ngspice can land on it when it takes a whole
PUMP edge in one step; a node with no loop has one solution in every step, whatever the step or the charge tolerance
(design notes, PUMP edges against a closed latch). While RUN is low, latch B, the one closed then, is held by its
keeper through a path that RUN low turns on. A storage node drives only its own inverter.

BOOST rises after the eighth consecutive enabled edge, so half-pump 1 joins from the ninth, as in the model.
The count clock C is P0 against its level at the start of the run, RL, so it always starts low and counts P0 edges.
A four-latch ring on C returns to its start after eight edges. H marks the fourth edge and BOOST the eighth.
PUMP or RUN low clears the count asynchronously, so BOOST drops when PUMP falls, before the first skipped edge,
and also on a PUMP dip shorter than half a period.

RUN falling while CLK is high ends that CLK pulse early, and P0 toggles there if PUMP is high, as in the kit-cell version.
P0T and P1T, the phases of the top stages, are NAND gates of M0 and M1 with LOWN, so they equal P0 and P1 in the 5.0 V
range and are held high in the 3.3 V range. P0 and P1 drive the drivers of stages 1 and 2, P0T and P1T the driver of
stage 3, and the two outputs of each phase together are the output stage of three drivers.
Estimated wiring on CK, CKN, M0 and M1 only. The wiring from the phases to the drivers is outside the block.
TRANSISTORS transistors, every PMOS hvt. Typed out by cells/clock_gen.py, which is the source of this schematic.} 0 -620 0 0 0.2 0.2 {}"""


def z(key):
    return SIZES[key]


groups = []   # (title, [devices]) ; device = (name, kind, d, g, s, w, l, note)

def group(title):
    groups.append((title, []))

WEAK = ", 1 um long, so that it can never supply its node's charge within a time step and no step can flip the loop"

# size reasons for notes that give only the device's job
SIZE_REASONS = {
    ("n", 0.42): "minimum width, it switches a few gates only",
    ("n", 0.5): "0.5 um, it drives a few gates",
    ("n", 0.84): "0.84 um, two in series",
    ("p", 0.84): "0.84 um, twice the NMOS, because the hvt PMOS is weaker",
    ("p", 1.0): "1 um, twice the NMOS, because the hvt PMOS is weaker",
    ("p", 1.68): "1.68 um, two in series and twice the NMOS",
    ("n", 0.6): "0.6 um, it drives the keeper, the buffer and the other latch's input",
    ("p", 1.5): "1.5 um, 2.5 times the NMOS for equal edges",
}


def dev(name, kind, d, g, s, w, note, l=0.15):
    if " um" not in note and (kind, w) in SIZE_REASONS:
        note = note + ", " + SIZE_REASONS[(kind, w)]
    groups[-1][1].append((name, kind, d, g, s, w, l, note))

def inv(name, a, y, wp, wn, note_p, note_n, lp=0.15, ln=0.15):
    dev(name + "P", "p", y, a, "VDD", wp, note_p, lp)
    dev(name + "N", "n", y, a, "VSS", wn, note_n, ln)

COMPLEMENT = {"CK": "CKN", "CKN": "CK", "CNT": "CLR", "C": "CN", "CN": "C", "RUNN": "RUN"}

def keeper(name, a, y, hold, note, wp=0.84, wn=0.42, l=0.15):
    dev(name + "P", "p", y, a, name + "Y", wp, note, l)
    when = "while RUN is low" if hold == "RUNN" else "while the latch holds"
    dev(name + "Q", "p", name + "Y", COMPLEMENT[hold], "VDD", wp, "opens the keeper pull-up " + when)
    dev(name + "N", "n", y, a, name + "X", wn, note, l)
    dev(name + "H", "n", name + "X", hold, "VSS", wn,
        "opens the keeper pull-down " + when + ", so the open latch's input never fights it")

def storage(name, node, what):
    # gate capacitance to both rails, so that it holds in either state
    dev(name + "N", "n", "VSS", node, "VSS", 2.0,
        "holds " + what + " against a long time step, 2 x 1.2 um of gate, about 20 fF while high", 1.2)
    dev(name + "P", "p", "VDD", node, "VDD", 2.0,
        "holds " + what + " against a long time step, 2 x 1.2 um of gate, about 20 fF while low", 1.2)

def window_keeper(name, a, y, on_n, on_p, power_down=False):
    # pull-down through a, on_n[0] and on_n[1] in series, pull-up through a, on_p[0] and on_p[1]
    w_n, w_p = z("keep_n"), z("keep_p")
    dev(name + "P", "p", y, a, name + "Y", w_p,
        "keeper of the latch in its window, 1.68 um, three in series and twice the NMOS, it settles a latch caught mid-way")
    dev(name + "Q", "p", name + "Y", on_p[0], name + "Y2", w_p,
        "opens the keeper pull-up at the latch's closing edge, 1.68 um as the keeper")
    dev(name + "V", "p", name + "Y2", on_p[1], "VDD", w_p,
        "closes the keeper pull-up when the delayed clock follows, 1.68 um as the keeper")
    dev(name + "N", "n", y, a, name + "X", w_n, "keeper of the latch in its window, 0.84 um, three in series")
    dev(name + "H", "n", name + "X", on_n[0], name + "X2", w_n,
        "opens the keeper pull-down at the latch's closing edge, so the open latch's input never fights it, 0.84 um")
    dev(name + "W", "n", name + "X2", on_n[1], "VSS", w_n,
        "closes the keeper pull-down when the delayed clock follows, 0.84 um")
    if power_down:
        dev(name + "S", "p", name + "Y", "RUN", "VDD", w_p, "holds the latch while RUN is low, 1.68 um as the keeper")
        dev(name + "R", "n", name + "X", "RUNN", "VSS", w_n, "holds the latch while RUN is low, 0.84 um as the keeper")

def tg(name, a, b, gn, gp, wn, wp, note_n, note_p):
    dev(name + "N", "n", b, gn, a, wn, note_n)
    dev(name + "P", "p", b, gp, a, wp, note_p)

def nand(name, a, b, y, wp, wn, note_p, note_n, wpb=None, note_pb=None, wnb=None, note_nb=None):
    dev(name + "PA", "p", y, a, "VDD", wp, note_p)
    dev(name + "PB", "p", y, b, "VDD", wpb or wp, note_pb or note_p)
    dev(name + "NA", "n", y, a, name + "X", wn, note_n)
    dev(name + "NB", "n", name + "X", b, "VSS", wnb or wn, note_nb or note_n)

def aoi22(name, a1, b1, a2, b2, y, wp, wn, note_p, note_n):
    # y = not (a1 b1 + a2 b2)
    dev(name + "PA1", "p", name + "Y", a1, "VDD", wp, note_p)
    dev(name + "PB1", "p", name + "Y", b1, "VDD", wp, note_p)
    dev(name + "PA2", "p", y, a2, name + "Y", wp, note_p)
    dev(name + "PB2", "p", y, b2, name + "Y", wp, note_p)
    dev(name + "NA1", "n", y, a1, name + "X1", wn, note_n)
    dev(name + "NB1", "n", name + "X1", b1, "VSS", wn, note_n)
    dev(name + "NA2", "n", y, a2, name + "X2", wn, note_n)
    dev(name + "NB2", "n", name + "X2", b2, "VSS", wn, note_n)

# clock gate and clock phases
group("clock")
nand("MCKN", "CLK", "RUN", "CKN", z("nand_ck_p"), z("nand_ck_n"),
     "clock gate, its rise starts every phase edge at a CLK fall, 7 um for about 0.1 ns at ss_cold",
     "clock gate with CLK on the output side so that its node only charges once in power-down, 3.5 um, two in series",
     1.0, "holds the clock gate high while RUN is low, 1 um, it only holds")
# keeper window: CKN delayed by one slow inverter, and CK delayed after it
inv("MDL1", "CK", "CKND", 0.84, 0.42,
    "keeper window, CKN delayed, 0.84 x 0.5 um, one slow stage rather than several fast ones, whose edges cost time steps",
    "keeper window, 0.42 x 0.5 um", 0.5, 0.5)
inv("MDL2", "CKND", "CKD", 0.84, 0.42, "keeper window, CK delayed, 0.84 um, it drives four keeper gates",
    "keeper window, 0.42 um")
inv("MLN", "LOW", "LOWN", 0.84, 0.42, "inverse of LOW for the top-stage phases", "inverse of LOW")
inv("MRN", "RUN", "RUNN", 0.84, 0.42, "inverse of RUN, it turns on the keepers of latch B in power-down",
    "inverse of RUN")
inv("MCK", "CKN", "CK", z("ck_p"), z("ck_n"),
    "clock, 7 um, it drives the selects, latches and keepers of both toggles and 5 fF of wire in about 0.1 ns",
    "clock, 3 um, 2.3 times narrower than the hvt PMOS for equal edges")

# enables
group("enables")
inv("MPN", "PUMP", "PUMPN", z("en_p"), z("en_n"),
    "enable of half-pump 0 is PUMP alone, so that the CLK edge that RUN lets through toggles P0, 2 um, it turns both latch inputs in about 0.15 ns at ss_cold",
    "inverse of PUMP, 0.8 um, 2.5 times narrower than the hvt PMOS")
inv("MEN0", "PUMPN", "EN0", z("en_p"), z("en_n"),
    "enable of half-pump 0, after its inverse so that a PUMP fall turns the hold term on before the toggle term off, 2 um as the inverse",
    "enable of half-pump 0, 0.8 um as the inverse")
nand("MCLR", "PUMP", "RUN", "CLR", 0.84, 0.84, "clears the count while PUMP or RUN is low",
     "clears the count")
inv("MCNT", "CLR", "CNT", 1.0, 0.5, "count enable", "count enable")
nand("MEN1", "PUMP", "BOOST", "EN1N", z("en1_p"), z("en1_n"),
     "enable of half-pump 1, from PUMP so that it drops with the enable of half-pump 0, 2 um so that half-pump 1 sees a PUMP fall as early as half-pump 0",
     "enable of half-pump 1, 1.5 um, two in series")
inv("MEN1", "EN1N", "EN1", z("en_p"), z("en_n"), "enable of half-pump 1, 2 um as the inverse of PUMP",
    "enable of half-pump 1, 0.8 um as the inverse of PUMP")

# double-edge toggles
for k in "01":
    group("toggle " + k)
    en, enn = ("EN0", "PUMPN") if k == "0" else ("EN1", "EN1N")
    ta, tb, a, an, a2, b, bn, b2, m, q, out = ("TA" + k, "TB" + k, "A" + k, "AN" + k, "A2" + k,
                                               "B" + k, "BN" + k, "B2" + k, "M" + k, "Q" + k, "P" + k)
    aoi22("MXA" + k, en, b2, enn, q, ta, z("aoi_p"), z("aoi_n"),
          "input of latch A, the inverse of latch B (from its buffer, so that no switching stack loads a storage node) when enabled and the phase when not, static so that the enable edge joins no two nodes, 2.5 um, two in series, it writes the latch in about 0.3 ns at ss_cold",
          "input of latch A, 1 um, two in series")
    tg("MLA" + k, ta, a, "CKN", "CK", z("write_n"), z("write_p"), "latch A, transparent while CLK is low, 0.6 um",
       "latch A input, 1.5 um, the hvt PMOS passes the high level")
    inv("MIA" + k, a, an, z("latch_p"), z("latch_n"), "latch A, 2 um, 2.5 times the NMOS",
        "latch A, 0.8 um, with the keeper it settles a latch caught mid-way inside the keeper's window")
    window_keeper("MKA" + k, an, a, ("CK", "CKND"), ("CKN", "CKD"))
    inv("MDA" + k, an, a2, z("buf_p"), z("buf_n"),
        "buffer of latch A, keeps the output select's charge off the latch loop, 4 um, it raises the 25 fF of the output node through the select in about 0.15 ns",
        "buffer of latch A, 1.2 um, it lowers the output node through the select in about 0.1 ns")
    aoi22("MXB" + k, en, a2, enn, q, tb, z("aoi_p"), z("aoi_n"), "input of latch B, 2.5 um as for latch A",
          "input of latch B, 1 um as for latch A")
    tg("MLB" + k, tb, b, "CK", "CKN", z("write_n"), z("write_p"), "latch B, transparent while CLK is high, 0.6 um",
       "latch B input, 1.5 um as for latch A")
    inv("MIB" + k, b, bn, z("latch_p"), z("latch_n"), "latch B, 2 um as in latch A", "latch B, 0.8 um as in latch A")
    window_keeper("MKB" + k, bn, b, ("CKN", "CKD"), ("CK", "CKND"), power_down=True)
    inv("MDB" + k, bn, b2, z("buf_p"), z("buf_n"), "buffer of latch B, 4 um as in latch A",
        "buffer of latch B, 1.2 um as in latch A")
    tg("MSA" + k, a2, m, "CK", "CKN", z("sel_n"), z("sel_p"),
       "passes latch A while CLK is high, so while it holds, 1.5 um, it lowers the output node in about 0.1 ns",
       "output select, 3 um, it raises the output node with the buffer's PMOS in about 0.15 ns")
    tg("MSB" + k, b2, m, "CKN", "CK", z("sel_n"), z("sel_p"), "passes latch B while CLK is low, 1.5 um as for latch A",
       "output select, 3 um as for latch A")
    inv("MQ" + k, m, q, z("hold_p"), z("hold_n"),
        "hold level, equal to the phase, so that a closed latch sees its own level at its input whatever the enable does, 1 um, twice the NMOS",
        "hold level, minimum width to keep the output node light, it has half a period to settle")
    inv("MO" + k, m, out, z("out_p"), z("out_n"),
        "phase output, 5.3 um, two thirds of the output stage, it raises the drivers of stages 1 and 2 and 7 fF of wire at ss_cold in about 0.2 ns",
        "phase output, 2.65 um, it lowers them in about 0.15 ns")
    nand("MT" + k, m, "LOWN", out + "T", z("top_p"), z("top_n"),
         "top-stage phase, 2.7 um, the third of the output stage that the top stage's driver needs",
         "top-stage phase, 1.35 um on M, so that M carries the gate of the full output stage",
         0.42, "holds the top-stage phase high in the 3.3 V range, minimum width, it only holds",
         4.0, "top-stage phase, 4 um on LOWN, wide so that the stack falls as fast as the output stage's NMOS")

# enabled-edge count
group("count")
tg("MR", "P0", "RL", "CLR", "CNT", 0.42, 0.84, "follows P0 while the count is cleared",
   "follows P0 while the count is cleared")
inv("MIR", "RL", "R", 0.84, 0.42, "level of P0 at the start of the run, inverted", "level of P0 at the start")
keeper("MKR", "R", "RL", "CNT", "keeper of the start level, 0.84 and 0.42 um" + WEAK, l=1.0)
storage("MCR", "RL", "the start level")
aoi22("MCP", "R", "M0", "RL", "P0", "C", 1.68, 0.84,
      "count clock C is P0 against its level at the start, so it always starts low", "count clock")
inv("MCN", "C", "CN", 0.84, 0.42, "count clock, inverse", "count clock, inverse")
ring = [("1", "S4P", "C", "CN"), ("2", "SN1", "CN", "C"), ("3", "SN2", "C", "CN"), ("4", "SN3", "CN", "C")]
for k, src, gn, gp in ring:
    phase = "high" if gn == "C" else "low"
    tg("MLS" + k, src, "S" + k, gn, gp, 0.42, 0.84,
       "ring latch, transparent while C is " + phase, "ring latch input")
    inv("MIS" + k, "S" + k, "SN" + k, 0.84, 0.42, "ring latch", "ring latch")
    keeper("MKS" + k, "SN" + k, "S" + k, gp, "keeper of the ring latch, 0.84 and 0.42 um" + WEAK, l=1.0)
    storage("MCS" + k, "S" + k, "the ring latch")
    if k in "13":
        dev("MRS" + k, "n", "S" + k, "CLR", "VSS", 0.84,
            "clears the ring while the enable is low, C is low then so this latch is opaque, 0.84 um so that it overrides the keeper")
inv("MIP4", "SN4", "S4P", 0.84, 0.42, "closes the ring with its one non-inverting link", "closes the ring")

# half-count flag, H = (SN4 + H) CNT
dev("MHPS", "p", "HY", "SN4", "VDD", 1.68, "half-count flag, S4 first falls at the fourth edge")
dev("MHPH", "p", "HN", "H", "HY", 1.68, "holds the half-count flag, 1.68 um" + WEAK, l=1.0)
dev("MHPC", "p", "HN", "CNT", "VDD", 0.84, "clears the half-count flag while PUMP or RUN is low")
dev("MHNS", "n", "HN", "SN4", "HX", 0.84, "sets the half-count flag")
dev("MHNH", "n", "HN", "H", "HX", 0.84, "holds the half-count flag, 0.84 um" + WEAK, l=1.0)
dev("MHNC", "n", "HX", "CNT", "VSS", 0.84, "clears the half-count flag")
inv("MIH", "HN", "H", 0.84, 0.42, "half-count flag", "half-count flag")
storage("MCH", "HN", "the half-count flag")

# BOOST flag, BOOST = (H S4 + BOOST) CNT
# The set term takes S4 itself, which falls before H can rise at the fourth edge,
# so the two never overlap there.
dev("MBPH", "p", "BY", "H", "VDD", 1.68, "BOOST flag, set at the eighth edge when S4 rises again with H high")
dev("MBPS", "p", "BY", "S4", "VDD", 1.68, "BOOST flag")
dev("MBPB", "p", "BN", "BOOST", "BY", 1.68, "holds BOOST, 1.68 um" + WEAK, l=1.0)
dev("MBPC", "p", "BN", "CNT", "VDD", 0.84, "clears BOOST while PUMP or RUN is low")
dev("MBNH", "n", "BN", "H", "BX", 0.84, "sets BOOST")
dev("MBNS", "n", "BX", "S4", "BZ", 0.84, "sets BOOST")
dev("MBNB", "n", "BN", "BOOST", "BZ", 0.84, "holds BOOST, 0.84 um" + WEAK, l=1.0)
dev("MBNC", "n", "BZ", "CNT", "VSS", 0.84, "clears BOOST")
inv("MIBO", "BN", "BOOST", 1.0, 0.5, "BOOST output", "BOOST output")
storage("MCB", "BN", "the BOOST flag")

# write the schematic
out = []
out.append("v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}")
count = sum(len(items) for _title, items in groups)
out.append(HEAD.replace("TRANSISTORS", str(count)))
pins = [("ipin", "CLK"), ("ipin", "RUN"), ("ipin", "PUMP"), ("ipin", "LOW"), ("opin", "P0"), ("opin", "P1"),
        ("opin", "P0T"), ("opin", "P1T"), ("opin", "BOOST"), ("iopin", "VDD"), ("iopin", "VSS")]
for i, (sym, lab) in enumerate(pins):
    out.append("C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}" % (sym, 40 * i, i + 1, lab))
label = 0
def lab(x, y, name):
    global label
    label += 1
    out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}" % (x, y, label, name))
y = 0
for title, items in groups:
    out.append("T {%s} 0 %d 0 0 0.3 0.3 {}" % (title, y - 100))
    for i, (name, kind, d, g, s, w, l, note) in enumerate(items):
        x = 400 * (i % 6)
        yy = y + 300 * (i // 6)
        if kind == "n":
            out.append("C {sky130_fd_pr/nfet_01v8.sym} %d %d 0 0 {name=%s model=nfet_01v8 W=%g L=%g}" % (x, yy, name, w, l))
            lab(x + 20, yy - 30, d); lab(x - 20, yy, g); lab(x + 20, yy + 30, s); lab(x + 20, yy, "VSS")
        else:
            out.append("C {sky130_fd_pr/pfet_01v8_hvt.sym} %d %d 0 0 {name=%s model=pfet_01v8_hvt W=%g L=%g}" % (x, yy, name, w, l))
            lab(x + 20, yy + 30, d); lab(x - 20, yy, g); lab(x + 20, yy - 30, s); lab(x + 20, yy, "VDD")
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (note, x - 60, yy + 60))
    y += 300 * ((len(items) + 5) // 6) + 300

# estimated wiring
# The storage nodes carry none, so that they hold without it once the block is drawn.
out.append("T {estimated wiring} 0 %d 0 0 0.3 0.3 {}" % (y - 100))
for i, (net, value) in enumerate(WIRING.items()):
    x = 400 * i
    out.append("C {capa.sym} %d %d 0 0 {name=CW%s value=%gf}" % (x, y, net, value))
    lab(x, y - 30, net); lab(x, y + 30, "VSS")
    out.append("T {estimated wiring} %d %d 0 0 0.15 0.15 {}" % (x - 60, y + 60))
sys.stderr.write("clock_gen: %d transistors\n" % count)
open(sys.argv[1] if len(sys.argv) > 1 else "/dev/stdout", "w").write("\n".join(x for x in out if x) + "\n")
