# ---------------------------------------------------------------------------
# m2m_ladder.py   Writes xschem/m2m_ladder.sch
# ---------------------------------------------------------------------------
import sys

from scripts.schematics.sheet import Sheet

W, L, NF = 48, 3, 4
def ladder(path):
    sh = Sheet("m2m_ladder.sch   Seven-bit NMOS M-2M current divider", "scripts/schematics/m2m_ladder.py")
    pins = [("iopin","VSS"),("ipin","VG"),("iopin","L"),("iopin","S"),("iopin","D")] + \
           [("ipin", f"B{b}") for b in range(6,-1,-1)] + [("ipin", f"B{b}_N") for b in range(6,-1,-1)]
    for i, (k, n) in enumerate(pins):
        sh.pin(k, -400, -500 + 30*i, n)
    sh.text_block(-200, -600, "Every device is the same unit on one bulk (VSS). A leg is three units on VG in series\n"
        "and one switch unit to S or D, and a series element is two units on VG in series.\n"
        "The kit's model gives a saturated unit 0.92 to 1.17 times the current that the linear\n"
        "units' law predicts over the legs' currents. The switch is the only saturated device of\n"
        "a leg and sets a quarter of its resistance, so a quarter of that reaches the division.\n"
        "Current enters at S and D and leaves at L, so S and D are the drains.")
    unit = f"unit, W/L 16 keeps the MSB switch near\nmoderate inversion; L 3 and 144 um2 for matching"
    for col, b in enumerate(range(6, -1, -1)):
        x = 600*col
        node = "L" if b == 6 else f"N{b}"
        chain = [node, f"G{b}_1", f"G{b}_2", f"M{b}"]
        for u, tag in enumerate("ABC"):
            sh.mos(x, 300 - 150*u, f"MG{b}{tag}", chain[u+1], "VG", chain[u], "VSS", W, L, NF,
                   note=(unit if (b == 6 and u == 0) else f"bit {b} leg, unit {u+1} of 3 on VG"))
        sh.mos(x, -200, f"MS{b}", "S", f"B{b}", f"M{b}", "VSS", W, L, NF, note=f"bit {b} switch to S, unit")
        sh.mos(x + 250, -200, f"MD{b}", "D", f"B{b}_N", f"M{b}", "VSS", W, L, NF, note=f"bit {b} switch to D, unit")
        if b > 0:
            lower = "L" if b == 6 else f"N{b}"
            sh.mos(x + 300, 600, f"MA{b}", f"A{b}", "VG", lower, "VSS", W, L, NF, note="series, unit 1 of 2")
            sh.mos(x + 300, 450, f"MB{b}", f"N{b-1}", "VG", f"A{b}", "VSS", W, L, NF, note="series, unit 2 of 2")
    x = 600*7
    chain = ["N0", "T1", "T2", "T3"]
    for u, tag in enumerate("ABC"):
        sh.mos(x, 300 - 150*u, f"MT{tag}", chain[u+1], "VG", chain[u], "VSS", W, L, NF, note=f"termination, unit {u+1} of 3 on VG")
    sh.mos(x, -200, "MT", "D", "VG", "T3", "VSS", W, L, NF, note="termination, always-on switch unit")
    sh.write(path)
if __name__ == "__main__":
    ladder(sys.argv[1])
