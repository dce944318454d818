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


def load(name):
    with open(ROOT / "signoff" / name, "rb") as f:
        return tomllib.load(f)


def test_drawn_configuration_lists_the_same_sequencer_cells():
    main, drawn = load("tcam16x8.toml"), load("tcam16x8_drawn.toml")
    kit = {c["name"] for c in main["cell"] if c["name"].startswith("sky130_fd_sc_hd__")}
    assert kit == {c["name"] for c in drawn["cell"] if c["name"].startswith("sky130_fd_sc_hd__")}


def test_drawn_search_has_the_drawn_blocks_in_place_of_their_leaves():
    main, drawn = load("tcam16x8.toml"), load("tcam16x8_drawn.toml")
    bench = {b["name"]: b for b in main["bench"]}["search"]
    drawn_bench = {b["name"]: b for b in drawn["bench"]}["search"]
    leaves = {"tcam_cell", "sl_driver", "ml_replica", "vres_divider", "vres_bias", "vres_amp"}
    assert set(drawn_bench["cell"]) == (set(bench["cell"]) - leaves) | {"tcam_array", "vres_block"}
    laid = {c["name"]: c.get("layout", "") for c in drawn["cell"]}
    assert all(laid[name] for name in ("tcam_array", "vres_block", "mmd_core"))
