import os
import re
from pathlib import Path

import pytest

from benches import loop, ngrun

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


# Device lines that the benches write into their decks themselves: string literals in their scripts
# (f-strings' doubled braces as ngspice reads them) and lines of their SPICE files
BENCH_SOURCES = sorted([*(ROOT / "benches").glob("*.py"), *(ROOT / "benches").rglob("*.spice")])
WRITTEN_DEVICE = re.compile(r"""(?<![\w{])N[\w{}]*\s[^"'\n]*?\b[np]mos_lvt\b[^"'\n]*""")


def written_devices(source):
    """The device lines in SOURCE, a bench's script or SPICE file, as the decks carry them."""
    return [m.group(0).replace("{{", "{").replace("}}", "}").rstrip() for m in WRITTEN_DEVICE.finditer(source)]


def test_written_devices_reads_literals_and_fstrings():
    source = ('lines = ["Nb1 b s vdd vdd pmos_lvt l=20n nfin=8", "Cb b 0 1f"]\n'
              'f"N{out}_n {out}_q {out} 0 0 nmos_lvt l=20n nfin=1 asej={{ 1 *2.38e-16}}"  # comment\n'
              "Nh2 vss vctrl vss vss nmos_lvt l=160n nfin=32\n")
    assert written_devices(source) == ["Nb1 b s vdd vdd pmos_lvt l=20n nfin=8",
                                       "N{out}_n {out}_q {out} 0 0 nmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16}",
                                       "Nh2 vss vctrl vss vss nmos_lvt l=160n nfin=32"]
    assert junction_faults("\n".join(written_devices(source))) == written_devices(source)


@pytest.mark.parametrize("source", BENCH_SOURCES, ids=lambda p: str(p.relative_to(ROOT)))
def test_every_device_a_bench_writes_carries_junction_areas(source):
    text = source.read_text()
    devices = written_devices(text)
    assert len(devices) == len(re.findall(r"\b[np]mos_lvt\b", text)), "a device the reader cannot take apart"
    assert junction_faults("\n".join(devices)) == []


# Hand-written SPICE above the leaves: every device line carries its areas too
ANALOG_SPICE = sorted((ROOT / "analog").glob("*.spice"))


@pytest.mark.parametrize("source", ANALOG_SPICE, ids=lambda p: p.name)
def test_every_device_in_the_hand_written_spice_carries_junction_areas(source):
    text = source.read_text()
    devices = re.findall(r"^N\S+ .* [np]mos_lvt .*$", text, re.M)
    assert len(devices) == len(re.findall(r"\b[np]mos_lvt\b", text)), "a device the reader cannot take apart"
    assert junction_faults("\n".join(devices)) == []


def test_the_hand_written_spice_is_read():
    names = [path.name for path in ANALOG_SPICE]
    assert {"divider.spice", "ring.spice", "klockring.spice"} <= set(names)
    divider = (ROOT / "analog" / "divider.spice").read_text()
    assert len(re.findall(r"^N\S+ .* [np]mos_lvt ", divider, re.M)) == 12


def kit_path():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit's cells cannot be read"
    return Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"


def test_the_kits_gates_in_the_loop_bench_carry_junction_areas():
    text = loop.kit_cell(loop.GATE, kit_path())
    assert len(re.findall(r"^N\S+ .* [np]mos_lvt ", text, re.M)) == 2
    assert junction_faults(text) == []


def test_a_kit_device_without_nfin_is_refused(tmp_path):
    kit = tmp_path / "cells.sp"
    kit.write_text(".subckt INV VSS VDD A Y\nM0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08\n.ends\n")
    with pytest.raises(ngrun.SimulationFailed):
        loop.kit_cell("INV", kit)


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
