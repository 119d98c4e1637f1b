import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = re.search(r"^LEAVES\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()

# A fin's source or drain: 7 nm fin by 34 nm of diffusion (the device symbols' note)
AREA_PER_FIN = 7e-9 * 34e-9
PERIMETER_PER_FIN = 2 * (7e-9 + 34e-9)
JUNCTION = {"asej": AREA_PER_FIN, "adej": AREA_PER_FIN, "psej": PERIMETER_PER_FIN, "pdej": PERIMETER_PER_FIN}


def junction_faults(netlist):
    """Device lines of NETLIST whose junction areas or perimeters are missing or not the symbols' per fin."""
    faults = []
    for line in netlist.splitlines():
        if not re.match(r"N\S+ .* [np]mos_lvt ", line):
            continue
        nfin = re.search(r"\bnfin=(\d+)\b", line)
        for name, per_fin in JUNCTION.items():
            value = re.search(rf"\b{name}={{\s*(\d+)\s*\*\s*([0-9.eE+-]+)\s*}}", line)
            if not (nfin and value and int(value.group(1)) == int(nfin.group(1))
                    and float(value.group(2)) == pytest.approx(per_fin, rel=1e-3)):
                faults.append(line)
                break
    return faults


def test_fault_finder_flags_a_device_without_areas():
    good = "Nm1 d g s b nmos_lvt l=20n nfin=4 asej={ 4 *2.38e-16} adej={ 4 *2.38e-16} psej={ 4 *8.2e-8} pdej={ 4 *8.2e-8}"
    assert junction_faults(good) == []
    bare = "Nm2 d g s b pmos_lvt l=20n nfin=4"
    empty = "Nm3 d g s b nmos_lvt l=20n nfin=4 asej= adej={ 4 *2.38e-16} psej={ 4 *8.2e-8} pdej={ 4 *8.2e-8}"
    other_fins = "Nm4 d g s b nmos_lvt l=20n nfin=8 asej={ 4 *2.38e-16} adej={ 4 *2.38e-16} psej={ 4 *8.2e-8} pdej={ 4 *8.2e-8}"
    assert junction_faults("\n".join([good, bare, empty, other_fins])) == [bare, empty, other_fins]


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_device_carries_junction_areas(leaf):
    schematic = ROOT / "analog" / f"{leaf}.sch"
    netlist = ROOT / "build" / "netlist" / f"{leaf}.spice"
    assert netlist.exists(), f"{netlist} missing: run make netlists"
    text = netlist.read_text()
    drawn = len(re.findall(r"^C \{[np]mos_lvt\.sym\}", schematic.read_text(), re.M))
    devices = len(re.findall(r"^N\S+ .* [np]mos_lvt ", text, re.M))
    assert devices == drawn > 0
    assert junction_faults(text) == []


def wire_loads(spice, net):
    """Capacitors from NET to vss in SPICE, as their value expressions."""
    return [m.group(1) for m in re.finditer(rf"^C\S* {net} vss \{{([^}}]+)\}}", spice, re.M)]


def test_wire_loads_finds_only_the_named_net():
    spice = "Ca o3p vss {cwire*wscale}\nCb o3p vss {4*cwire}\nCc o3n vss {4*cwire}\nCd o3pp vss {cwire}\n"
    assert wire_loads(spice, "o3p") == ["cwire*wscale", "4*cwire"]
    assert wire_loads(spice, "o2p") == []


def test_ring_outputs_into_the_d2s_carry_a_net_between_blocks():
    ring = (ROOT / "analog" / "ring.spice").read_text()
    for k in range(4):
        for side in "pn":
            loads = wire_loads(ring, f"o{k}{side}")
            assert "cwire*wscale" in loads
            assert ("4*cwire" in loads) == (k == 3)
