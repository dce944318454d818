"""Block decks of the model, run at the command bench's corner, and the model's parameters.

A command bench gets the corner's models in $SIGNOFF_HEADER and the listed cells (the
detector core as its extracted layout) in $SIGNOFF_NETLIST. Each deck below is one of the
design benches, put together with those two files as signoff puts a deck bench together.
"""
import concurrent.futures
import fcntl
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
RACE = re.compile(r"^race (\d+) words (\S+): multi \S+, race_done after (\S+) s,", re.M)
INCLUDE = re.compile(r'^\.include\s+"?\$ROOT/spice/([A-Za-z0-9_]+)\.spice"?\s*$', re.M | re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
PARAM = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=.*$", re.M | re.I)
KIT_MODE = re.compile(r"^Note: Compatibility modes selected: hs a\s*$", re.M)
# a whole-line comment, which changes no run (a bench's cells file opens with its name)
COMMENT = re.compile(r"^[ \t]*\*.*$", re.M)
# an .include or .lib line and the file that it names
INCLUDED = re.compile(r'^[ \t]*\.(?:include|inc|lib)[ \t]+"?([^"\s]+)"?', re.M | re.I)
# a subcircuit's definition, and a word that may name one
DEFINITION = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*", re.M | re.I | re.S)
WORD = re.compile(r"[a-z0-9_]+")
# the block decks' runs, each filed under the key of everything that it reads
CACHE = ROOT / "build" / "deck_cache"
DECKS = ("seq", "array", "pe", "discrim", "vres")
RACE_COUNTS = (0, 1, 2, 16)
# the discrim deck's words of each count that the model reads, its first four races
RACE_WORDS = {0: "none", 1: "15", 2: "0+15", 16: "all"}
# deck parameters of the model's block run: the discrim deck stops after those four
DECK_PARAMS = {"discrim": {"races": "4"}}

# model parameter: (deck, printed figure)
FROM_DECKS = {
    "t_clk_sl_en": ("seq", "clk_to_sl_en_ns"),
    "t_clk_pre_n": ("seq", "clk_to_pre_n_ns"),
    "t_ml_done_match_en": ("seq", "ml_done_to_match_en_ns"),
    "t_ml_done_pe_strobe": ("seq", "ml_done_to_pe_strobe_ns"),
    "t_match_en_mmrst": ("seq", "match_en_to_mmrst_ns"),
    "t_done_sclk": ("seq", "done_to_sclk_ns"),
    "t_clk_stall_sclk": ("seq", "stall_to_sclk_ns"),
    "t_sclk_strobe_low": ("seq", "sclk_to_strobe_low_ns"),
    "t_sclk_sl_en_low": ("seq", "sclk_to_sl_en_low_ns"),
    "t_sclk_pre_n_low": ("seq", "sclk_to_pre_n_low_ns"),
    "t_ml_done_low_fin_low": ("seq", "ml_done_low_to_fin_low_ns"),
    "t_sl_en_ml_done": ("array", "ml_done_ns"),
    "t_sl_en_miss": ("array", "miss_ns"),
    "t_match_en_match": ("array", "match_ns"),
    "t_pre_n_low_ml_done_low": ("array", "replica_precharge_ns"),
    "t_strobe_pe_done": ("pe", "pe_done_ns"),
    "t_strobe_addr_0": ("pe", "addr_0_ns"),
    "t_strobe_addr_3": ("pe", "addr_3_ns"),
    "t_strobe_addr_12": ("pe", "addr_12_ns"),
    "t_strobe_addr_15": ("pe", "addr_15_ns"),
    "t_sclk_out": ("pe", "out_ns"),
    "vres_final": ("vres", "vres_v"),
    "vres_delay": ("vres", "start_ns"),
    "vres_slew": ("vres", "slew_v_per_ns"),
    "vres_tau": ("vres", "tau_ns"),
}


def environment():
    """The corner's header and netlist, the run folder and the supply, from signoff."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(env[n]).is_file():
            raise FileNotFoundError(f"{n} names no file: {env[n]}")
    return env


def assemble(deck, header, netlist, environ=None):
    """One runnable deck: the title line, the corner, the cells, then the deck's body with
    its includes of listed cells dropped, because the netlist carries those.

    A deck's own .param line is a default. Where the run sets that parameter (signoff sim
    --at out_load_ff=5 gives SIGNOFF_OUT_LOAD_FF), the line takes the run's value, because
    the deck's line comes after the header and ngspice keeps the last value."""
    environ = os.environ if environ is None else environ
    listed = set(SUBCKT.findall(pathlib.Path(netlist).read_text()))
    lines = pathlib.Path(deck).read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck} is empty")
    body = "\n".join(lines[1:])
    body = INCLUDE.sub(lambda m: "" if m.group(1) in listed else m.group(0), body)

    def run_value(match):
        value = environ.get(f"SIGNOFF_{match.group(1).upper()}")
        return match.group(0) if value is None else f".param {match.group(1)}={value}"
    body = PARAM.sub(run_value, body)
    body = body.replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def figures(log):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    return {name: float(value) for name, value in FIGURE.findall(log)}


def simulate(text, folder, name):
    """Runs one deck in its own folder and returns its output.

    ngspice reads its start-up file from the folder that signoff names in
    SPICE_USERINIT_DIR (one thread, the kit's compatibility mode hsa, no model check). A
    .spiceinit in the run folder would be read in its place, so none is written there, and
    a run whose log does not show the kit's mode fails: without it the kit takes minutes
    longer to read and is read under other rules than the deck benches' runs.
    """
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}), see {folder / 'run.log'}")
    if not KIT_MODE.search(log):
        raise RuntimeError(f"ngspice ran {name} without the kit's compatibility mode hsa, see {folder / 'run.log'}")
    if (re.search(r"^Error\b", log, re.M)
            or re.search(r"simulation\(s\) aborted|transient solution failed|timestep too small", log, re.I)):
        raise RuntimeError(f"ngspice reported an error on {name}, see {folder / 'run.log'}")
    return log


def races(log):
    """race_done after mmrst, in ns, for 0, 1, 2 and 16 matches, from the discrim deck.

    Each count is read from the race of its words; a count raced twice or not at all, or a
    time that is no positive number, fails."""
    found = {}
    for _, words, seconds in RACE.findall(log):
        if words in found:
            raise ValueError(f"the discrim deck raced words {words} twice")
        found[words] = seconds
    params = {}
    for count in RACE_COUNTS:
        words = RACE_WORDS[count]
        if words not in found:
            raise ValueError(f"the discrim deck printed no race of words {words}")
        try:
            value = float(found[words]) * 1e9
        except ValueError:
            value = math.nan
        if not 0 < value < math.inf:
            raise ValueError(f"the discrim deck's race of words {words} took {found[words]!r} s")
        params[f"t_race_{count}"] = value
    return params


def parameters(logs, vdd, wake_cycles):
    """The model's plusargs from the decks' outputs; any missing or unreadable figure fails."""
    printed = {deck: figures(log) for deck, log in logs.items()}
    params = {"vdd": float(vdd), "wake_cycles": int(wake_cycles)}
    for name, (deck, figure) in FROM_DECKS.items():
        if deck not in printed:
            raise ValueError(f"no output of the {deck} deck")
        value = printed[deck].get(figure)
        if value is None or not math.isfinite(value):
            raise ValueError(f"the {deck} deck printed no finite {figure}")
        params[name] = value
    params.update(races(logs["discrim"]))
    # A ramp that leaves 25% of the final value sooner than its fitted line says starts at
    # the release itself.
    params["vres_delay"] = max(params["vres_delay"], 0.0)
    bad = [n for n, v in params.items() if n not in ("vdd", "wake_cycles", "vres_delay") and v <= 0]
    if bad:
        raise ValueError(f"parameters not positive: {', '.join(bad)}")
    return params


def _netlist_digest(text, base="."):
    """The digest of a netlist as a run reads it: its text and every file that it includes,
    however deep, by content, with only the subcircuits that the run can reach.

    A subcircuit counts as reached where its name stands as a word in the text outside every
    definition, or in a definition reached, so a library's other cells (the cells file holds
    every cell of the bench) change no key. The project's own folder is written as $ROOT,
    so that a copy of the project gives the same digest, and whole-line comments are left
    out. A file that can't be read, or that includes itself, fails."""
    tops, defined, seen = [], {}, set()

    def visit(text, base, stack):
        text = COMMENT.sub("", text.replace(str(ROOT), "$ROOT"))

        def include(match):
            name = match.group(1).replace("$ROOT", str(ROOT))
            target = (pathlib.Path(name) if os.path.isabs(name) else pathlib.Path(base) / name).resolve()
            if target in stack:
                raise ValueError(f"{target} includes itself")
            if target not in seen:
                seen.add(target)
                visit(target.read_text(errors="replace"), target.parent, stack | {target})
            return ".include"

        text = INCLUDED.sub(include, text)

        def define(match):
            defined.setdefault(match.group(1).lower(), []).append(match.group(0))
            return ""

        tops.append(DEFINITION.sub(define, text))

    visit(text, base, frozenset())
    reached, waiting = set(), [word for top in tops for word in WORD.findall(top.lower())]
    while waiting:
        word = waiting.pop()
        if word in defined and word not in reached:
            reached.add(word)
            waiting += [w for body in defined[word] for w in WORD.findall(body.lower())]
    parts = tops + [body for name in sorted(reached) for body in defined[name]]
    return hashlib.sha256("\n.part\n".join(parts).encode()).hexdigest()


def deck_key(text, base=".", environ=None):
    """A key of all that a deck's run depends on: its text, every file that it includes,
    however deep, by content, the start-up file that signoff names, with the project's
    folder written as $ROOT, and the ngspice that runs it."""
    environ = os.environ if environ is None else environ
    parts = [_netlist_digest(text, base)]
    init = pathlib.Path(environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    # signoff's start-up file names the project's folder in ngspice's sourcepath
    parts.append(init.read_text().replace(str(ROOT), "$ROOT")
                 if environ.get("SPICE_USERINIT_DIR") and init.is_file() else "no start-up file")
    tool = shutil.which("ngspice", path=environ.get("PATH"))
    if tool is None:
        raise FileNotFoundError("no ngspice on PATH")
    stat = pathlib.Path(tool).resolve().stat()
    parts.append(f"{pathlib.Path(tool).resolve()} {stat.st_size} {stat.st_mtime_ns}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def simulate_once(text, folder, name, cache=None):
    """simulate(), or the files of an earlier run of the same deck, which the search
    bench and the model bench both need at each corner.

    The run is filed in the cache under deck_key(); a second run with the same key waits
    for the first and copies its files, and says so in cached.txt. A failed run files
    nothing, so the next one runs the deck again and fails the same way."""
    cache = pathlib.Path(CACHE if cache is None else cache)
    cache.mkdir(parents=True, exist_ok=True)
    target = pathlib.Path(folder) / name
    key = deck_key(text, target)
    entry = cache / key
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / "run.log").is_file():
            log = simulate(text, folder, name)
            staged = pathlib.Path(tempfile.mkdtemp(prefix=f"{key}.", dir=cache))
            shutil.copytree(target, staged, dirs_exist_ok=True)
            staged.replace(entry)
            return log
    target.mkdir(parents=True, exist_ok=True)
    shutil.copytree(entry, target, dirs_exist_ok=True)
    (target / "run.sp").write_text(text)
    (target / "cached.txt").write_text(f"not simulated here: the files of the run of the same deck, "
                                       f"key {key}, copied from the deck cache\n")
    return (target / "run.log").read_text()


def run_decks(env, folder, decks=DECKS, workers=2):
    """Runs the block decks, two at a time (the longest first), and returns their outputs.

    Each deck is one ngspice process with one thread; the array deck holds about 2.4 GB,
    so no more than two run at once beside the whole-macro runs of a sign-off. A deck that
    was run before with the same key (deck_key) is not run again: its files are copied.
    """
    texts = {}
    for name in decks:
        own = {f"SIGNOFF_{k.upper()}": v for k, v in DECK_PARAMS.get(name, {}).items()}
        texts[name] = assemble(ROOT / "benches" / f"{name}.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                               {**os.environ, **own})
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(simulate_once, texts[name], folder, name) for name in decks}
        return {name: run.result() for name, run in runs.items()}

