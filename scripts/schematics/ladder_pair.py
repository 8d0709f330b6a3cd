# ---------------------------------------------------------------------------
# ladder_pair.py   Writes xschem/ladder_pair.sch
# ---------------------------------------------------------------------------
import sys

from scripts.schematics.sheet import Sheet

W, L, NF = 48, 3, 4
def pair(path):
    sh = Sheet("ladder_pair.sch   Ladders A and B with sign swap and V_G rail", "scripts/schematics/ladder_pair.py")
    pins = [("iopin","VDD"),("iopin","VSS"),("ipin","VCM"),("iopin","IB_LAD"),("iopin","IB_CAS"),("iopin","HN"),("iopin","HP"),
            ("ipin","SGN")] + [("ipin", f"D{b}") for b in range(6,-1,-1)] + \
           [("iopin","L_A"),("iopin","L_B"),("iopin","S_A"),("iopin","S_B"),("iopin","D_A"),("iopin","D_B")]
    for i, (k, n) in enumerate(pins):
        sh.pin(k, -600, -700 + 30*i, n)
    bits = [f"B{b}" for b in range(6,-1,-1)] + [f"B{b}_N" for b in range(6,-1,-1)]
    sh.inst("m2m_ladder.sym", 0, 0, "XLA", ["VSS", "VG", "L_A", "S_A", "D_A"] + bits)
    sh.inst("m2m_ladder.sym", 600, 0, "XLB", ["VSS", "VG", "L_B", "S_B", "D_B"] + bits)
    sh.inst("sign_swap.sym", 1200, 0, "XSW", ["VDD", "VSS", "VCM", "IB_CAS", "SGN", "HN", "HP", "L_A", "L_B"])

    # bit drivers
    for col, b in enumerate(range(6, -1, -1)):
        x = 200*col
        sh.mos(x, 450, f"MI{b}P", f"D{b}_N", f"D{b}", "VDD", "VDD", 1, 0.15, model="pfet_01v8", note="logic")
        sh.mos(x, 600, f"MI{b}N", f"D{b}_N", f"D{b}", "VSS", "VSS", 0.5, 0.15, note="logic")
        sh.mos(x, 800, f"MD{b}P", f"B{b}_N", f"D{b}", "VG", "VG", 4, 0.15, model="pfet_01v8",
               note="driver on VG, sized for two\n1 pF switch gates in 5 ns" if b == 6 else "driver on VG")
        sh.mos(x, 950, f"MD{b}N", f"B{b}_N", f"D{b}", "VOFF", "VSS", 2, 0.15, note="driver to VOFF")
        sh.mos(x, 1100, f"MB{b}P", f"B{b}", f"D{b}_N", "VG", "VG", 4, 0.15, model="pfet_01v8", note="driver on VG")
        sh.mos(x, 1250, f"MB{b}N", f"B{b}", f"D{b}_N", "VOFF", "VSS", 2, 0.15, note="driver to VOFF")
    sh.text_block(0, 1330, "Switch gates swing from VOFF to VG, not from VSS, to cut the charge drawn from VG\n"
        "at a code change. Both driver inputs swing the full supply, so the PMOS is off\n"
        "when its gate is at VDD and the NMOS is off when its gate is at VSS.")

    # bias mirrors
    y = 1500
    sh.mos(0, y, "MGT", "IB_LAD", "IB_LAD", "VSS", "VSS", 4, 2, note="IB_LAD termination")
    sh.mos(300, y, "MGC", "PG", "IB_LAD", "VSS", "VSS", 4, 2, note="copy to PMOS diode")
    sh.mos(600, y, "MGD", "PG", "PG", "VDD", "VDD", 40, 1, model="pfet_01v8", note="wide PMOS, stays saturated\nwith VGR 0.25 V below VDD")
    sh.mos(900, y, "MGR", "VGR", "PG", "VDD", "VDD", 40, 1, model="pfet_01v8", note="replica feed, 5 uA")
    sh.mos(1200, y, "MGF", "VOFF", "PG", "VDD", "VDD", 40, 1, model="pfet_01v8", note="VOFF feed, 5 uA")
    sh.mos(1500, y, "MOF", "VOFF", "VOFF", "VSS", "VSS", 4, 2, note="VOFF diode, same as MGT")
    sh.text_block(1800, y, "VOFF has no hold capacitor. The off-going switch gates lift it by up to 0.5 V\n"
        "at a code change, and MOF brings it back sooner than it would with a capacitor.")

    # replica
    y = 1800
    nodes = ["VGR"] + [f"R{i}" for i in range(1, 10)] + ["REF"]
    for i in range(10):
        sh.mos(300*i, y, f"MR{i}", nodes[i], "VGR", nodes[i+1], "VSS", W, L, NF,
               note=("replica, ten units in series: at 5 uA\nthe density of the ladder input at 25 uA" if i == 0 else "replica unit"))
    sh.res(3000, y, "RREF", "REF", "VSS", "VSS", 0.35, 107, note="REF at 0.47 V with 5 uA, cold corners")
    sh.mos(3300, y, "MCL", "REF", "REF", "VSS", "VSS", 8, 1, note="clamp: takes REF current at hot corners,\nwhere RREF alone would lift L_A and L_B")
    for i in range(2):
        sh.cap(3600 + 300*i, y, f"CR{i}", "VGR", "VSS", 29, 29, note="VGR hold, 1.7 pF")
    sh.text_block(0, 1900, "RREF sets the ladder input near 0.47 V at 24 uA where the legs have room below V_S.\n"
        "Its rise with temperature is taken by MCL, which conducts once REF passes its threshold.")

    # V_G drive
    y = 2100
    sh.mos(0, y, "MRT", "TAIL", "IB_LAD", "VSS", "VSS", 4, 2, note="tail, 5 uA")
    sh.mos(300, y, "MP1", "VDD", "VGR", "TAIL", "VSS", 8, 2, note="pair, VGR side: W/L 4 keeps it\nnear weak inversion, 50 uS at 2.5 uA")
    sh.mos(600, y, "MP2", "PF", "VG", "TAIL", "VSS", 8, 2, note="pair, VG side, matches MP1")
    sh.mos(900, y, "MPL", "PF", "PG", "VDD", "VDD", 19.8, 1, model="pfet_01v8",
           note="PF source, 2.5 uA: W sets the PY rest\ncurrent and puts VG within 6 mV of VGR")
    sh.mos(1200, y, "MPC", "PY", "VBC", "PF", "VDD", 10, 1, model="pfet_01v8", note="fold, wide: low Vsg at 0.1 uA")
    sh.mos(1500, y, "MBC", "VBC", "VBC", "VDD", "VDD", 1, 4, model="pfet_01v8",
           note="long diode: its Vsg exceeds MPC's by\n0.26 V or more, which MPL keeps as Vsd")
    sh.mos(1800, y, "MNB", "VBC", "IB_LAD", "VSS", "VSS", 1, 2, note="fold bias, 1.25 uA")
    sh.mos(2100, y, "MNY", "PY", "PY", "VSS", "VSS", 2, 1, note="PY diode, 0.12 uA at rest")
    sh.mos(2400, y, "MNZ", "PZ", "PY", "VSS", "VSS", 8, 1, note="four times MNY")
    sh.mos(2700, y, "MLZ", "PZ", "PZ", "VDD", "VDD", 4, 0.5, model="pfet_01v8", note="PZ diode, short for a light PZ")
    for i in range(5):
        sh.mos(300*i, y + 300, f"MGO{i}", "VG", "PZ", "VDD", "VDD", 4, 0.5, model="pfet_01v8",
               note=("VG source, five copies of MLZ:\n2.4 uA at rest, up to 50 uA" if i == 0 else "VG source copy"))
    sh.mos(1500, y + 300, "MRB", "VG", "IB_LAD", "VSS", "VSS", 2, 2, note="VG bleed, 2.5 uA: the source\ncurrent at rest")
    for i in range(8):
        sh.cap(300*i, y + 600, f"CG{i}", "VG", "VSS", 29, 29, note="VG hold, 1.7 pF")
    sh.text_block(0, y + 700, "VG follows VGR through the pair MP1, MP2. MPC folds the current that MPL supplies\n"
        "beyond MP2 into PY, from where it is mirrored four times into MLZ and five times into\n"
        "the MGO sources. At rest this is the current of MRB. When the switch gates draw their\n"
        "charge from VG at a code change, MP2 turns off and VG is charged with up to 50 uA.\n"
        "The pair drain is folded because at ss_cold a PMOS diode needs about 1.2 V, which\n"
        "would leave a diode load below the tail. VG carries the gate load of both ladders,\n"
        "which sets the loop's dominant pole.")
    sh.write(path)
if __name__ == "__main__":
    pair(sys.argv[1])
