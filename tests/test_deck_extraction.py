# ----------------------------------------------------------------------------
# test_deck_extraction.py  Kit-rule extraction against the kit's own LVS
# ----------------------------------------------------------------------------

import shutil
import subprocess
from collections import Counter

import klayout.db as db
import pytest

from deck_cases import FOLDER, draw, top
from imsep.decks import extraction, kitdeck, output, separation
from imsep.decks.extraction import Evaluator
from imsep.decks.kitdeck import DeckError, Rules

CELL = "imsep_rdff_1"


# ----------------------------------------------------------------------------
# Netlist of the kit's deck
# ----------------------------------------------------------------------------

# run_lvs.py takes about 6 s, so it runs once for the session. Any failure
# fails the tests that compare with it.
@pytest.fixture(scope="session")
def kit_netlist(kit, built, tmp_path_factory) -> db.Netlist:
    gds = built(CELL)
    script = kit / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    python = shutil.which("python3")
    if python is None:
        pytest.fail("python3 is not on PATH, so the kit's LVS can't run", pytrace=False)
    if not script.is_file():
        pytest.fail(f"kit LVS script {script} is missing", pytrace=False)

    folder = tmp_path_factory.mktemp("kit_lvs")
    command = [python, str(script), f"--layout={gds}", f"--topcell={CELL}", f"--run_dir={folder}",
               "--run_mode=deep", "--net_only"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail(f"kit LVS on {gds} took over 300 s", pytrace=False)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        pytest.fail(f"kit LVS on {gds} exited {done.returncode}:\n{tail}", pytrace=False)

    path = folder / f"{CELL}_extracted.cir"
    if not path.is_file():
        pytest.fail(f"kit LVS wrote no {path.name}", pytrace=False)
    netlist = db.Netlist()
    netlist.read(str(path), db.NetlistSpiceReader())
    return netlist


@pytest.fixture(scope="session")
def ours(built) -> extraction.Extraction:
    return extraction.extract(built(CELL), CELL, cache=None)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# The steps of Netlist.simplify() except combine_devices(), which on the
# extraction's flattened netlist now and then stops with KLayout's internal
# error "Terminal still connected after removing device", depending on the
# order in memory. The kit's netlist is written already combined, so a
# parallel pair left in ours shows as a count mismatch and fails.
def flat(netlist: db.Netlist) -> db.Netlist:
    copy = netlist.dup()
    copy.flatten()
    copy.make_top_level_pins()
    copy.purge()
    copy.purge_nets()
    return copy


def named(net) -> str:
    """Upper case, as the SPICE reader gives names; nets that carry no label
    (the kit writes them as $N) count as one unnamed kind."""
    if net is None or not net.name or net.name.startswith("$"):
        return "?"
    return net.name.upper()


def only_circuit(netlist: db.Netlist) -> db.Circuit:
    circuits = list(netlist.each_circuit())
    assert len(circuits) == 1, f"flattened netlist holds {[circuit.name for circuit in circuits]}"
    return circuits[0]


def signatures(netlist: db.Netlist) -> Counter:
    """Class, W, L and labelled terminal nets of every device. Source and
    drain are sorted, because the extractor may swap them."""
    found = Counter()
    for device in only_circuit(netlist).each_device():
        source, gate, drain, bulk = (named(device.net_for_terminal(name)) for name in ("S", "G", "D", "B"))
        found[(device.device_class().name.upper(), round(device.parameter("W"), 4),
               round(device.parameter("L"), 4), gate, tuple(sorted((source, drain))), bulk)] += 1
    return found


def differences(first: db.Netlist, second: db.Netlist) -> list[str]:
    """Problems found between two netlists, each flattened as by flat().
    The comparer matches topology, class, W and L, but pairs nets by graph
    alone, so two swapped labels would pass it. The labels are therefore
    checked on every pair it makes, and each device's labelled connections
    are compared as well."""
    one, other = flat(first), flat(second)
    problems = []

    cross = db.NetlistCrossReference()
    if not db.NetlistComparer().compare(one, other, cross):
        problems.append("the comparer finds the netlists different")
    for circuits in cross.each_circuit_pair():
        for nets in cross.each_net_pair(circuits):
            if named(nets.first()) != named(nets.second()):
                problems.append(f"net {named(nets.first())} pairs with {named(nets.second())}")

    def classes(netlist):
        return Counter(device.device_class().name.upper() for device in only_circuit(netlist).each_device())

    if classes(one) != classes(other):
        problems.append(f"device counts {dict(classes(one))} against {dict(classes(other))}")
    labels = [{named(net) for net in only_circuit(netlist).each_net()} - {"?"} for netlist in (one, other)]
    if labels[0] != labels[1]:
        problems.append(f"labelled nets {sorted(labels[0] ^ labels[1])} on one side only")
    extra = signatures(one) - signatures(other)
    missing = signatures(other) - signatures(one)
    if extra or missing:
        problems.append(f"devices {sorted(extra)} against {sorted(missing)}")
    return problems


# ----------------------------------------------------------------------------
# imsep_rdff_1 against the kit's LVS
# ----------------------------------------------------------------------------

def test_rdff_matches_kit(ours, kit_netlist):
    assert differences(ours.l2n.netlist(), kit_netlist) == []


def test_rdff_device_counts(ours, kit_netlist):
    kit = flat(kit_netlist)
    counts = Counter(device.device_class().name.lower() for device in only_circuit(kit).each_device())
    assert ours.devices() == dict(counts) == {"sg13_lv_nmos": 23, "sg13_lv_pmos": 23}


def test_rdff_labels(ours, kit_netlist):
    expected = {"CLK", "CWS", "D", "EQGLB", "Q", "Q_N", "RESET_B", "VDD", "VSS"}
    for netlist in (flat(kit_netlist), flat(ours.l2n.netlist())):
        assert {named(net) for net in only_circuit(netlist).each_net()} - {"?"} == expected


# Changes go to the top circuit, which holds the devices of imsep_rdff_1_d
def mutated(netlist: db.Netlist, change) -> db.Netlist:
    copy = netlist.dup()
    change(copy.circuit_by_name(CELL))
    return copy


def gate_to_vdd(circuit):
    device = next(device for device in circuit.each_device() if named(device.net_for_terminal("G")) == "Q")
    device.connect_terminal("G", circuit.net_by_name("VDD"))


def labels_swapped(circuit):
    circuit.net_by_name("D").name = "SWAP"
    circuit.net_by_name("CLK").name = "D"
    circuit.net_by_name("SWAP").name = "CLK"


def wider(circuit):
    device = next(circuit.each_device())
    device.set_parameter("W", device.parameter("W") + 0.001)


# A wrong connection, a swapped pair of labels or 1 nm of width must fail
@pytest.mark.parametrize("change", [gate_to_vdd, labels_swapped, wider])
def test_comparison_fails_on_change(ours, kit_netlist, change):
    assert differences(mutated(ours.l2n.netlist(), change), kit_netlist)
    assert differences(kit_netlist, mutated(ours.l2n.netlist(), change))


# ----------------------------------------------------------------------------
# Extraction failures
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(DeckError, match="is missing"):
        extraction.extract(tmp_path / f"{CELL}.gds", CELL, cache=None)


def test_garbled_gds(tmp_path):
    path = tmp_path / f"{CELL}.gds"
    path.write_text("not a layout\n")
    with pytest.raises(DeckError, match="can't be read"):
        extraction.extract(path, CELL, cache=None)


def test_cell_not_in_gds(tmp_path):
    gds = draw("nmos_row", tmp_path)
    with pytest.raises(DeckError, match="holds no cell imsep_rdff_2"):
        extraction.extract(gds, "imsep_rdff_2", cache=None)


def test_no_device(tmp_path):
    gds = draw("metal_only", tmp_path)
    with pytest.raises(DeckError, match="finds no device"):
        extraction.extract(gds, top("metal_only"), cache=None)


def test_small_cell_devices(tmp_path):
    found = extraction.extract(draw("mixed_polarity", tmp_path), CELL, cache=None)
    assert found.devices() == {"sg13_lv_nmos": 2, "sg13_lv_pmos": 1}
    assert found.cached is False


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def test_cache_reused(tmp_path):
    gds = draw("nmos_row", tmp_path / "gds")
    first = extraction.extract(gds, CELL, cache=tmp_path / "cache")
    second = extraction.extract(gds, CELL, cache=tmp_path / "cache")
    assert (first.cached, second.cached) == (False, True)
    assert differences(second.l2n.netlist(), first.l2n.netlist()) == []
    report = output.Report("separation", tmp_path / "out")
    members = ("imsep_rdff_1_d", "imsep_rdff_1_cws")
    assert (separation.check(second, members, 2.50, {"VSS"}, report)
            == pytest.approx(separation.check(first, members, 2.50, {"VSS"}, report), abs=1e-9))
    assert len(list((tmp_path / "cache").glob(f"{CELL}-*.l2n"))) == 1


def test_cache_changed_gds(tmp_path):
    cache = tmp_path / "cache"
    before = extraction.extract(draw("nmos_row", tmp_path / "one"), CELL, cache=cache)
    after = extraction.extract(draw("mixed_polarity", tmp_path / "two"), CELL, cache=cache)
    assert after.cached is False
    assert before.devices() == {"sg13_lv_nmos": 2}
    assert after.devices() == {"sg13_lv_nmos": 2, "sg13_lv_pmos": 1}
    assert len(list(cache.glob(f"{CELL}-*.l2n"))) == 2


# A moved member keeps the netlist but not the geometry
def test_cache_moved_member(tmp_path):
    cache = tmp_path / "cache"
    before = extraction.extract(draw("nmos_row", tmp_path / "one"), CELL, cache=cache)
    after = extraction.extract(draw("nmos_row", tmp_path / "two", {"imsep_rdff_1_cws": (3.50, 0.00)}),
                               CELL, cache=cache)
    assert after.cached is False
    assert after.region("nsd_fet").bbox() != before.region("nsd_fet").bbox()


# ----------------------------------------------------------------------------
# Reader of the kit's rule files
# ----------------------------------------------------------------------------

@pytest.fixture
def faults() -> Evaluator:
    rules = Rules()
    kitdeck.read_file(FOLDER / "faults.lvs", rules)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("faults")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    return Evaluator(layout, cell, rules)


# Metal1 box of 1 um sized by 0.1 um on each side
def test_rule_file_good_names(faults):
    assert faults.name("widened").area() == 1200 * 1200


@pytest.mark.parametrize("name, message", [
    ("twice",    "defines twice more than once"),
    ("unread",   "can't read '\\+ activ_drw'"),
    ("smoothed", "applies smoothed to a Region"),
    ("unknown",  "calls frobnicate\\(\\)"),
    ("looped",   "defines looped through itself"),
    ("broken",   "never defines missing_layer"),
    ("absent",   "never defines absent"),
])
def test_rule_file_faults(faults, name, message):
    with pytest.raises(DeckError, match=message):
        faults.name(name)


# The faults stay with their names
def test_rule_file_faults_lazy(faults):
    with pytest.raises(DeckError):
        faults.name("twice")
    assert faults.name("metal1_drw").area() == 1000 * 1000


def test_rule_file_unclosed_block():
    with pytest.raises(DeckError, match="has no end"):
        kitdeck.read_file(FOLDER / "unclosed.lvs", Rules())


def test_rule_file_missing(tmp_path):
    with pytest.raises(DeckError, match="is missing"):
        kitdeck.read_file(tmp_path / "general_derivations.lvs", Rules())


def test_parse_kit_expression():
    node = kitdeck.parse("nsd_sal.edges.and(ptap_sal.edges).extended(:in => 1.nm, :out => 1.nm)")
    assert node[0] == "method" and node[2] == "extended"
    assert set(node[4]) == {"in", "out"}
    with pytest.raises(DeckError, match="expected"):
        kitdeck.parse("activ.and(psd_drw")


def test_kit_deck_loads(kit):
    rules = kitdeck.load()
    assert [path.name for path in rules.files][:2] == ["layers_definitions.lvs", "general_derivations.lvs"]
    assert len(rules.extractions) == 6
    assert any(statement.text.startswith("connect(psd_fet, cont_drw)") for statement in rules.connections)


def test_kit_deck_missing(tmp_path):
    with pytest.raises(DeckError, match="sg13g2.lvs is missing"):
        kitdeck.load(tmp_path)


# A copy of the deck must be read whole from its own folder: the list of
# connection files comes from its devices_connections.lvs, not the kit's.
def test_kit_deck_copy_without_connection_list(kit, tmp_path):
    copy = tmp_path / "lvs"
    shutil.copytree(kitdeck.lvs_root(), copy)
    (copy / "rule_decks" / "devices_connections.lvs").unlink()
    with pytest.raises(DeckError, match=str(copy / "rule_decks" / "devices_connections.lvs")):
        kitdeck.load(copy)
