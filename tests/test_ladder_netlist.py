# ---------------------------------------------------------------------------
# test_ladder_netlist.py   Unit, topology and capacitor rules of ladder_pair
# ---------------------------------------------------------------------------

import os
import re
import shlex

import pytest

NETLIST = os.path.join(os.path.dirname(__file__), "..", "build", "xschem", "ladder_pair.spice")
BITS = range(7)


class NetlistError(Exception):
    pass


def subcircuits(text):
    """Instance lines of every .subckt, continuation lines joined, quoted values kept whole."""
    cells = {}
    name = None
    for raw in text.replace("\n+", " ").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = shlex.split(line)
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subckt without a name: {line!r}")
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(words)
    if not cells:
        raise NetlistError("no .subckt found")
    return cells


def devices(lines, kind):
    """Instance name, nets and parameters of every line that uses the model."""
    found = {}
    for words in lines:
        if kind not in words:
            continue
        at = words.index(kind)
        params = {}
        for word in words[at + 1:]:
            key, equal, value = word.partition("=")
            if not equal:
                raise NetlistError(f"unparsed parameter {word!r} on {words[0]}")
            params[key] = value
        found[words[0]] = (words[1:at], params)
    return found


ALLOWED_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1",
    "sky130_fd_pr__res_high_po",
}


def foreign_devices(cells, allowed):
    """Cell, instance and model of every kit device whose model is outside the allowed set."""
    found = []
    for cell, lines in cells.items():
        for words in lines:
            if words[0][0] in "xX" and words[-1] in cells:
                continue
            models = [word for word in words[1:] if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise NetlistError(f"no single device model on {words[0]} in {cell}")
            if models[0] not in allowed:
                found.append((cell, words[0], models[0]))
    return found


def read_cells():
    if not os.path.exists(NETLIST):
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    with open(NETLIST) as handle:
        return subcircuits(handle.read())


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def test_garbled_parameter_is_refused():
    cells = subcircuits(".subckt x a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=3 W48\n.ends\n")
    with pytest.raises(NetlistError, match="W48"):
        devices(cells["x"], "sky130_fd_pr__nfet_01v8")


def test_text_without_subckt_is_refused():
    with pytest.raises(NetlistError):
        subcircuits("* nothing here\n")


def test_low_vt_device_is_found():
    cells = subcircuits(".subckt x a b\n"
                        "XM1 a b a a sky130_fd_pr__pfet_01v8 L=1 W=4\n"
                        "XM2 b a b b sky130_fd_pr__pfet_01v8_lvt L=1 W=4\n.ends\n")
    assert foreign_devices(cells, ALLOWED_MODELS) == [("x", "XM2", "sky130_fd_pr__pfet_01v8_lvt")]


def test_line_without_model_is_refused():
    cells = subcircuits(".subckt x a b\nXM1 a b a a nmos_typo L=1 W=4\n.ends\n")
    with pytest.raises(NetlistError, match="XM1"):
        foreign_devices(cells, ALLOWED_MODELS)


# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------

def test_only_the_specifications_devices_are_used():
    assert foreign_devices(read_cells(), ALLOWED_MODELS) == []


def test_every_ladder_device_is_the_same_unit():
    nfets = devices(read_cells()["m2m_ladder"], "sky130_fd_pr__nfet_01v8")
    assert len(nfets) == 51
    units = {(p["W"], p["L"], p["nf"], p.get("m", "1")) for _, p in nfets.values()}
    assert len(units) == 1, f"ladder devices differ: {sorted(units)}"
    assert all(nets[3] == "VSS" for nets, _ in nfets.values())


def test_legs_are_three_units_on_vg_and_one_switch():
    nfets = devices(read_cells()["m2m_ladder"], "sky130_fd_pr__nfet_01v8")
    gates = {}
    for nets, _ in nfets.values():
        drain, gate, source = nets[:3]
        gates.setdefault(gate, []).append((drain, source))
    for bit in BITS:
        assert gates[f"B{bit}"] == [("S", f"M{bit}")]
        assert gates[f"B{bit}_N"] == [("D", f"M{bit}")]
    on_vg = gates["VG"]
    assert len(on_vg) == 7 * 3 + 6 * 2 + 4
    for bit in BITS:
        node = "L" if bit == 6 else f"N{bit}"
        chain = [(f"G{bit}_1", node), (f"G{bit}_2", f"G{bit}_1"), (f"M{bit}", f"G{bit}_2")]
        assert all(pair in on_vg for pair in chain), f"bit {bit} leg is not three units in series"


# ---------------------------------------------------------------------------
# Capacitors and instances
# ---------------------------------------------------------------------------

def test_mim_capacitors_are_separate_units_of_30_um_or_less():
    cells = read_cells()
    caps = {}
    for cell in ("ladder_pair", "sign_swap"):
        caps.update(devices(cells[cell], "sky130_fd_pr__cap_mim_m3_1"))
    assert caps, "no MIM capacitor found"
    for name, (_, params) in caps.items():
        assert float(params["W"]) <= 30 and float(params["L"]) <= 30, f"{name} is over 30 um a side"
        assert params["MF"] == "1" and params.get("m", "1") == "1", f"{name} carries a multiplier"


def test_no_multiplier_on_the_projects_own_subcircuits():
    cells = read_cells()
    for cell, lines in cells.items():
        for words in lines:
            if words[0][0] in "xX" and words[-1] in cells:
                assert not any(re.match(r"m=", word, re.I) for word in words), f"{words[0]} in {cell}"
