import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "flow" / "tcam_seq.cells"


def listed():
    with open(ROOT / "signoff" / "tcam16x8.toml", "rb") as f:
        config = tomllib.load(f)
    return {c["name"] for c in config.get("cell", [])}


def test_sequencer_cells_are_listed():
    assert CELLS.exists(), "no sequencer netlist; run make logic first"
    used = set(CELLS.read_text().split())
    kit = {name for name in listed() if name.startswith("sky130_fd_sc_hd__")}
    assert used == kit


def test_leaf_cells_have_files():
    with open(ROOT / "signoff" / "tcam16x8.toml", "rb") as f:
        config = tomllib.load(f)
    for cell in config["library"]["cells"]:
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        assert re.search(rf"^\.subckt {cell}\b", text, re.M)


def test_command_benches_list_every_cell_their_decks_use():
    with open(ROOT / "signoff" / "tcam16x8.toml", "rb") as f:
        config = tomllib.load(f)
    kit = {name for name in listed() if name.startswith("sky130_fd_sc_hd__")}
    decks = " ".join((ROOT / "benches" / f"{name}.sp").read_text()
                     for name in ("search", "seq", "array", "pe", "discrim", "vres"))
    kit |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", decks))
    leaves = set(config["library"]["cells"])
    for bench in config["bench"]:
        if bench["name"] in ("search", "model"):
            assert kit | leaves <= set(bench["cell"]), bench["name"]
