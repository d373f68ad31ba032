# clock_gen schematic writer
import sys

# sizes of the output, select and latch devices, um
SIZES = {"out_p": 8, "out_n": 3, "q_p": 3.5, "q_n": 1.8, "latch_p": 1.5, "latch_n": 0.6, "sel_n": 1.0, "sel_p": 1.5}

HEAD = """T {clock_gen} 0 -700 0 0 0.4 0.4 {}
T {P0 and P1 are double-edge toggles. Each has latch A (open while CLK is low) and latch B (open while CLK is high),
and the output select passes the latch that holds. An open latch copies the inverse of the other latch when its
enable is high and the output when it is low, so a PUMP change between edges only moves a latch that is not selected.
The enable of P0 is PUMP, the enable of P1 is PUMP and BOOST. RUN low blocks CLK at the clock gate.

BOOST rises after the eighth consecutive enabled edge, so half-pump 1 joins from the ninth, as in the model.
The count clock C is P0 against its level at the start of the run, R, so it always starts low and counts P0 edges.
A four-latch ring on C returns to its start after eight edges. H marks the fourth edge and BOOST the eighth.
PUMP or RUN low clears the count asynchronously, so BOOST drops when PUMP falls, before the first skipped edge,
and also on a PUMP dip shorter than half a period.

RUN falling while CLK is high ends that CLK pulse early, and P0 toggles there if PUMP is high, as in the kit-cell version.
147 transistors, every PMOS hvt. Typed out by cells/clock_gen.py, which is the source of this schematic.} 0 -620 0 0 0.2 0.2 {}"""


def z(key, default):
    return SIZES.get(key, default)


groups = []   # (title, [devices]) ; device = (name, kind, d, g, s, w, l, note)

def group(title):
    groups.append((title, []))

# size reasons for notes that give only the device's job
SIZE_REASONS = {
    ("n", 0.42): "minimum width, it switches a few gates only",
    ("n", 0.5): "0.5 um, it drives a few gates",
    ("n", 0.84): "0.84 um, two in series",
    ("p", 0.42): "minimum width, it only holds a node",
    ("p", 0.84): "0.84 um, twice the NMOS, because the hvt PMOS is weaker",
    ("p", 1.0): "1 um, twice the NMOS, because the hvt PMOS is weaker",
    ("n", 0.6): "0.6 um, it drives the output select",
    ("p", 1.5): "1.5 um, 2.5 times the NMOS for equal edges",
    ("n", 1.0): "1 um, it passes the latch to the predriver in about 0.1 ns",
    ("n", 1.8): "1.8 um, it drives the phase output stage",
    ("p", 3.5): "3.5 um, twice the NMOS, because the hvt PMOS is weaker",
    ("n", 3.0): "3 um, it drives three drivers and 10 fF",
    ("p", 8.0): "8 um, 2.7 times the NMOS for equal edges at ss_cold",
}


def dev(name, kind, d, g, s, w, note, l=0.15):
    if "," not in note and (kind, w) in SIZE_REASONS:
        note = note + ", " + SIZE_REASONS[(kind, w)]
    groups[-1][1].append((name, kind, d, g, s, w, l, note))

def inv(name, a, y, wp, wn, note_p, note_n, lp=0.15, ln=0.15):
    dev(name + "P", "p", y, a, "VDD", wp, note_p, lp)
    dev(name + "N", "n", y, a, "VSS", wn, note_n, ln)

COMPLEMENT = {"CK": "CKN", "CKN": "CK", "CNT": "CLR", "C": "CN", "CN": "C"}

def keeper(name, a, y, hold, note):
    dev(name + "P", "p", y, a, name + "Y", 0.42, note)
    dev(name + "Q", "p", name + "Y", COMPLEMENT[hold], "VDD", 0.42, "opens the keeper pull-up while the latch holds")
    dev(name + "N", "n", y, a, name + "X", 0.42, note)
    dev(name + "H", "n", name + "X", hold, "VSS", 0.42,
        "opens the keeper pull-down while the latch is transparent, because a pull-up through an hvt PMOS can't override it at ss_cold")

def set_keeper(name, a, y, note):
    inv(name, a, y, 0.42, 0.42, note + ", 1 um long", note + ", 2 um long so that the reset PMOS overrides it", 1, 2)

def tg(name, a, b, gn, gp, wn, wp, note_n, note_p):
    dev(name + "N", "n", b, gn, a, wn, note_n)
    dev(name + "P", "p", b, gp, a, wp, note_p)

def nand(name, a, b, y, wp, wn, note_p, note_n, wpb=None, note_pb=None):
    dev(name + "PA", "p", y, a, "VDD", wp, note_p)
    dev(name + "PB", "p", y, b, "VDD", wpb or wp, note_pb or note_p)
    dev(name + "NA", "n", y, a, name + "X", wn, note_n)
    dev(name + "NB", "n", name + "X", b, "VSS", wn, note_n)

# clock gate and clock phases
group("clock")
nand("MCKN", "CLK", "RUN", "CKN", z("nand_ck_p", 5.0), z("nand_ck_n", 3.0),
     "clock gate, its rise starts every falling phase edge, hvt for power-down leakage",
     "clock gate, CLK on the output side so that its node only charges once in power-down",
     1.0, "holds the clock gate high while RUN is low")
inv("MCK", "CKN", "CK", z("ck_p", 6.0), z("ck_n", 2.5),
    "clock, drives the output selects, latches and keepers of both toggles, 20 fF", "clock")

# enables
group("enables")
inv("MPN", "PUMP", "PUMPN", 0.84, 0.42,
    "enable of half-pump 0 is PUMP alone, so that the CLK edge that RUN lets through toggles P0",
    "inverse of PUMP")
nand("MCLR", "PUMP", "RUN", "CLR", 0.84, 0.84, "clears the count while PUMP or RUN is low",
     "clears the count")
inv("MCNT", "CLR", "CNT", 1.0, 0.5, "count enable", "count enable")
nand("MEN1", "PUMP", "BOOST", "EN1N", 0.84, 0.84,
     "enable of half-pump 1, from PUMP so that it drops with the enable of half-pump 0",
     "enable of half-pump 1")
inv("MEN1", "EN1N", "EN1", 1.0, 0.5, "enable of half-pump 1", "enable of half-pump 1")

# double-edge toggles
for k in "01":
    group("toggle " + k)
    en, enn = ("PUMP", "PUMPN") if k == "0" else ("EN1", "EN1N")
    ta, tb, a, an, b, bn, m, q, out = ("TA" + k, "TB" + k, "A" + k, "AN" + k, "B" + k, "BN" + k,
                                       "M" + k, "Q" + k, "P" + k)
    tg("MTA" + k, bn, ta, en, enn, 0.42, 0.84,
       "toggle path of latch A, the inverse of latch B, which holds while A is open",
       "toggle path, hvt passes the high level at ss_cold")
    tg("MHA" + k, q, ta, enn, en, 0.42, 0.84, "hold path of latch A on a skipped edge", "hold path")
    tg("MLA" + k, ta, a, "CKN", "CK", 0.42, 0.84, "latch A, transparent while CLK is low",
       "latch A input")
    inv("MIA" + k, a, an, z("latch_p", 1.5), z("latch_n", 0.6), "latch A, drives the output select", "latch A")
    keeper("MKA" + k, an, a, "CK", "static keeper")
    tg("MTB" + k, an, tb, en, enn, 0.42, 0.84,
       "toggle path of latch B, so that no latch input waits for the output", "toggle path")
    tg("MHB" + k, q, tb, enn, en, 0.42, 0.84, "hold path of latch B", "hold path")
    tg("MLB" + k, tb, b, "CK", "CKN", 0.42, 0.84, "latch B, transparent while CLK is high",
       "latch B input")
    inv("MIB" + k, b, bn, z("latch_p", 1.5), z("latch_n", 0.6), "latch B, drives the output select", "latch B")
    keeper("MKB" + k, bn, b, "CKN", "static keeper")
    tg("MSA" + k, an, m, "CK", "CKN", z("sel_n", 1.0), z("sel_p", 1.5), "passes latch A while CLK is high, so while it holds",
       "output select")
    tg("MSB" + k, bn, m, "CKN", "CK", z("sel_n", 1.0), z("sel_p", 1.5), "passes latch B while CLK is low", "output select")
    inv("MQ" + k, m, q, z("q_p", 4.0), z("q_n", 1.5),
        "output predriver, also the hold input",
        "output predriver")
    inv("MO" + k, q, out, z("out_p", 8.0), z("out_n", 3.0),
        "phase output, three drivers and 10 fF of wire at ss_cold in about 0.2 ns",
        "phase output")

# enabled-edge count
group("count")
tg("MR", "Q0", "R", "CLR", "CNT", 0.42, 0.84, "follows P0 while the count is cleared",
   "follows P0 while the count is cleared")
inv("MIR", "R", "RN", 0.84, 0.42, "level of P0 at the start of the run", "level of P0 at the start")
keeper("MKR", "RN", "R", "CNT", "static keeper")
tg("MCP", "P0", "C", "R", "RN", 0.42, 0.84,
   "count clock C is P0 against its level at the start, so it always starts low", "count clock")
tg("MCQ", "Q0", "C", "RN", "R", 0.42, 0.84, "count clock", "count clock")
inv("MCN", "C", "CN", 0.84, 0.42, "count clock, inverse", "count clock, inverse")
ring = [("1", "S4P", "C", "CN"), ("2", "SN1", "CN", "C"), ("3", "SN2", "C", "CN"), ("4", "SN3", "CN", "C")]
for k, src, gn, gp in ring:
    phase = "high" if gn == "C" else "low"
    tg("MLS" + k, src, "S" + k, gn, gp, 0.42, 0.84,
       "ring latch, transparent while C is " + phase, "ring latch input")
    inv("MIS" + k, "S" + k, "SN" + k, 0.84, 0.42, "ring latch", "ring latch")
    keeper("MKS" + k, "SN" + k, "S" + k, gp, "static keeper")
    if k in "13":
        dev("MRS" + k, "n", "S" + k, "CLR", "VSS", 0.42,
            "clears the ring while the enable is low, C is low then so this latch is opaque")
inv("MIP4", "SN4", "S4P", 0.84, 0.42, "closes the ring with its one non-inverting link",
    "also sets BOOST")
dev("MRH", "p", "HN", "CNT", "VDD", 2, "clears the half-count flag, 2 um so that it overrides the flag's 2 um long keeper NMOS")
dev("MSH", "n", "HN", "SN4", "VSS", 0.84, "half-count flag, S4 first falls at the fourth edge")
inv("MIH", "HN", "H", 0.84, 0.42, "half-count flag", "half-count flag")
set_keeper("MKH", "H", "HN", "static keeper")
dev("MRB", "p", "BN", "CNT", "VDD", 2, "clears BOOST while PUMP or RUN is low, 2 um so that it overrides the flag's 2 um long keeper NMOS")
dev("MSBH", "n", "BN", "H", "BSX", 0.84, "sets BOOST when S4 rises again, at the eighth edge")
dev("MSBS", "n", "BSX", "S4P", "VSS", 0.84, "sets BOOST")
inv("MIBO", "BN", "BOOST", 1.0, 0.5, "BOOST output", "BOOST output")
set_keeper("MKBO", "BOOST", "BN", "static keeper")

# write the schematic
# Every inner net gets 1 fF of estimated wiring. Without it a latch node held
# so little charge that a PUMP edge taken in one time step could flip it.
out = []
out.append("v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}")
out.append(HEAD)
pins = [("ipin", "CLK"), ("ipin", "RUN"), ("ipin", "PUMP"), ("opin", "P0"), ("opin", "P1"),
        ("opin", "BOOST"), ("iopin", "VDD"), ("iopin", "VSS")]
for i, (sym, lab) in enumerate(pins):
    out.append("C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}" % (sym, 40 * i, i + 1, lab))
label = 0
def lab(x, y, name):
    global label
    label += 1
    out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}" % (x, y, label, name))
y = 0
count = 0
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
        count += 1
    y += 300 * ((len(items) + 5) // 6) + 300
ports = {"CLK", "RUN", "PUMP", "P0", "P1", "BOOST", "VDD", "VSS"}
inner = sorted({net for _title, items in groups for item in items for net in item[2:5]} - ports)
for i, net in enumerate(inner):
    x = 400 * (i % 6)
    yy = y + 300 * (i // 6)
    out.append("C {capa.sym} %d %d 0 0 {name=CW%s value=1f}" % (x, yy, net))
    lab(x, yy - 30, net); lab(x, yy + 30, "VSS")
    out.append("T {estimated wiring} %d %d 0 0 0.15 0.15 {}" % (x - 60, yy + 60))
y += 300 * ((len(inner) + 5) // 6) + 300
out.append("C {capa.sym} 0 %d 0 0 {name=CWP0 value=10f}" % y)
lab(0, y - 30, "P0"); lab(0, y + 30, "VSS")
out.append("T {estimated wiring to three drivers} -60 %d 0 0 0.15 0.15 {}" % (y + 60))
out.append("C {capa.sym} 400 %d 0 0 {name=CWP1 value=10f}" % y)
lab(400, y - 30, "P1"); lab(400, y + 30, "VSS")
out.append("T {estimated wiring to three drivers} 340 %d 0 0 0.15 0.15 {}" % (y + 60))
sys.stderr.write("clock_gen: %d transistors\n" % count)
open(sys.argv[1] if len(sys.argv) > 1 else "/dev/stdout", "w").write("\n".join(x for x in out if x) + "\n")
