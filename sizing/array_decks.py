"""Write spice/tcam_array.spice and benches/array.sp.

python3 sizing/array_decks.py rewrites both files. The stored words, the search keys and the
expected match of every word are kept here, so the bench's counts always follow the pattern.
"""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS, BITS = 16, 8

# estimated wires at 0.2 fF/um on a 5.0 um by 4.0 um cell
WIRE_FF_PER_UM = 0.2
CELL_W_UM, CELL_H_UM = 5.0, 4.0
SL_UM = 70.0

# one character a bit, bit 0 first: 1, 0, X (don't care) or E (x=y=1, never matches)
KEY_A = "10110010"


def flip(word, bit):
    return word[:bit] + ("0" if word[bit] == "1" else "1") + word[bit + 1:]


def invert(word):
    return "".join("0" if c == "1" else "1" for c in word)


STORED = [
    KEY_A,                      # 0  matches A
    "10X10010",                 # 1  X bit
    "EEEEEEEE",                 # 2  empty word
    flip(KEY_A, 7),             # 3  one-bit miss on A
    "XXXXXXXX",                 # 4  matches every key
    invert(KEY_A),              # 5  misses A in every bit
    flip(KEY_A, 0),             # 6
    "X" + flip(KEY_A, 4)[1:],   # 7
    "11111111",                 # 8
    "00000000",                 # 9
    "XXXX0010",                 # 10
    flip(invert(KEY_A), 5),     # 11
    KEY_A[:6] + "E" + KEY_A[7], # 12 one empty bit, misses every key by that bit alone at best
    "1111111X",                 # 13
    flip(KEY_A, 2),             # 14
    flip(KEY_A, 4),             # 15 one-bit miss at the far end of the SLs
]

KEYS = [KEY_A, flip(KEY_A, 4), invert(KEY_A), "11111111"]

# word 0 is first written with the complement, so its final write flips every node
FIRST_WRITE = invert(KEY_A)

WRITE_NS = 2.0
WRITE_START_NS = 0.5
EDGE_NS = 0.1
PRECHARGE_NS = 1.1      # shortest precharge window at 200 MHz
STEP5_LEAD_NS = 0.4     # match_en falls this long before pre_n
PRE_LAG_NS = 0.2        # pre_n falls this long after sl_en
KEY_LEAD_NS = 0.6       # keys change in precharge, before the next search
TAIL_NS = 16.0

ML_DONE_WIRE_FF = 20

R_BITLINE = 200
R_WORDLINE = 200
R_PHASE = 300
R_KEY = 1000
R_STOP = 1000


def halves(c):
    """Stored (x, y) of one ternary character."""
    return {"1": (1, 0), "0": (0, 1), "X": (0, 0), "E": (1, 1)}[c]


def missing_bits(word, key):
    """Bits whose compare stack pulls the ML down: key 1 through y, key 0 through x."""
    return [i for i, (c, k) in enumerate(zip(word, key))
            if (k == "1" and halves(c)[1]) or (k == "0" and halves(c)[0])]


def matches(word, key):
    return not missing_bits(word, key)


def expected():
    """Per key, the list of matching words, and the words that miss in exactly one bit."""
    table = []
    for key in KEYS:
        missing = [missing_bits(word, key) for word in STORED]
        hits = [w for w in range(WORDS) if not missing[w]]
        single = {w: bits[0] for w, bits in enumerate(missing) if len(bits) == 1}
        table.append((hits, single))
    return table


PORTS = ([f"wl{i}" for i in range(WORDS)] + [f"blx{j}" for j in range(BITS)]
         + [f"blx_b{j}" for j in range(BITS)] + [f"bly{j}" for j in range(BITS)]
         + [f"bly_b{j}" for j in range(BITS)] + [f"key_q{j}" for j in range(BITS)]
         + ["sl_en", "pre_n", "match_en", "en_b"] + [f"match{i}" for i in range(WORDS)]
         + ["ml_done", "vdd", "vss"])


def fmt(value):
    return f"{value:g}"


# the array level

def wrap(head, words, width=96):
    """A netlist line with + continuations."""
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def array_netlist():
    column_ff = WIRE_FF_PER_UM * WORDS * CELL_H_UM
    wordline_ff = WIRE_FF_PER_UM * BITS * CELL_W_UM
    sl_ff = WIRE_FF_PER_UM * SL_UM
    lines = ["* TCAM array, 16 words of 8 ternary bits, with SL drivers, ML sense and replica word",
             "* Written by sizing/array_decks.py", "",
             *wrap(".subckt tcam_array", PORTS), ""]

    lines.append("* search line drivers")
    for j in range(BITS):
        lines.append(f"XSLD{j} key_q{j} sl_en sl{j} sl_b{j} vdd vss sl_driver")
    lines.append("")

    lines.append("* cells, word i on ml i")
    for i in range(WORDS):
        for j in range(BITS):
            lines.append(f"XC{i}_{j} wl{i} blx{j} blx_b{j} bly{j} bly_b{j} sl{j} sl_b{j} ml{i} vdd vss tcam_cell")
    lines.append("")

    lines.append("* ML precharge, sense and gating")
    for i in range(WORDS):
        lines.append(f"XSENSE{i} ml{i} pre_n en_b match{i} vdd vss ml_sense")
    lines.append("")

    lines.append("* shared match_en inverter, 16 gate inputs, the column wire and the detector's")
    lines.append("* reference gate on en_b")
    lines.append("* The pull-down is three times the sizing table's 3.36, because en_b falling starts every match input")
    lines.append("* and with them the race.")
    lines.append("XPEN en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02")
    lines.append("XNEN en_b match_en vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74")
    lines.append("")

    lines.append("* replica word")
    lines.append("* The replica SL driver sees key 1, so rsl rises with every sl_en.")
    lines.append("XRSLD vdd sl_en rsl rsl_b vdd vss sl_driver")
    lines.append("XREP rsl rml pre_n ml_done vdd vss ml_replica")
    lines.append("")

    lines.append(f"* estimated wires: SLs {fmt(SL_UM)} um, bit lines and column lines "
                 f"{fmt(WORDS * CELL_H_UM)} um, word lines {fmt(BITS * CELL_W_UM)} um")
    for j in range(BITS):
        lines.append(f"CSL{j} sl{j} vss {fmt(sl_ff)}f")
        lines.append(f"CSLB{j} sl_b{j} vss {fmt(sl_ff)}f")
    lines.append(f"CRSL rsl vss {fmt(sl_ff)}f")
    for j in range(BITS):
        for name in ("blx", "blx_b", "bly", "bly_b"):
            lines.append(f"C{name.upper()}{j} {name}{j} vss {fmt(column_ff)}f")
    for i in range(WORDS):
        lines.append(f"CWL{i} wl{i} vss {fmt(wordline_ff)}f")
    lines.append(f"CPRE pre_n vss {fmt(column_ff)}f")
    lines.append(f"CENB en_b vss {fmt(column_ff)}f")
    lines.append(f"CSLEN sl_en vss {fmt(WIRE_FF_PER_UM * (BITS + 1) * CELL_W_UM)}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# the bench

def pwl(points):
    """A PWL source body from (time expression, level) pairs, levels in units of vdd."""
    return "pwl(" + " ".join(f"{{{t}}} {{{level}*vdd}}" for t, level in points) + ")"


def steps(levels, times):
    """Points for a signal that takes levels[k] from times[k] on, with EDGE_NS edges."""
    points = [("0", levels[0])]
    for level, prev, t in zip(levels[1:], levels, times[1:]):
        if level != prev:
            points += [(t, prev), (f"{t}+{EDGE_NS:g}e-9", level)]
    return points


def bench():
    slots = [FIRST_WRITE] + STORED[1:] + [STORED[0]]
    slot_word = [0] + list(range(1, WORDS)) + [0]
    nslots = len(slots)
    write_at = [WRITE_START_NS + WRITE_NS * s for s in range(nslots)]
    t0 = WRITE_START_NS + WRITE_NS * nslots + 1.0
    nkeys = len(KEYS)
    table = expected()

    def search(k, offset_ns=0.0):
        return f"{t0 + offset_ns:.4g}e-9+{k}*tp"

    lines = ["* Cell array, writes then searches at period_ns", "* Written by sizing/array_decks.py", "",
             ".param period_ns=5",
             ".param tp={period_ns*1e-9}", ""]
    lines.append("* supplies, the array's own so its current is read alone")
    lines.append("Vdda vdda 0 {vdd}")
    lines.append("Vdd vdd 0 {vdd}")
    lines.append("")

    lines.append("* array")
    ports = PORTS[:-2] + ["vdda", "0"]
    for name in ("tcam_cell", "sl_driver", "match_gate", "ml_sense", "ml_replica", "tcam_array"):
        lines.append(f'.include "$ROOT/spice/{name}.spice"')
    lines += wrap("XARR", ports + ["tcam_array"])
    lines.append("* each match wire's route from the array's edge to the detector core and the encoder,")
    lines.append("* 70 um, as in the macro's top level")
    for i in range(WORDS):
        lines.append(f"Cm{i} match{i} 0 14f")
    lines.append("")

    lines.append(f"* write path, {R_WORDLINE} ohm word line and {R_BITLINE} ohm bit line drivers")
    for i in range(WORDS):
        pts = [("0", 0)]
        for s, word in enumerate(slot_word):
            if word == i:
                on = write_at[s] + 0.3
                off = write_at[s] + WRITE_NS - 0.3
                pts += [(f"{on:.4g}e-9", 0), (f"{on + EDGE_NS:.4g}e-9", 1),
                        (f"{off:.4g}e-9", 1), (f"{off + EDGE_NS:.4g}e-9", 0)]
        lines.append(f"VWL{i} wl{i}_s 0 {pwl(pts)}")
        lines.append(f"RWL{i} wl{i}_s wl{i} {R_WORDLINE}")
    for j in range(BITS):
        stored = [halves(word[j]) for word in slots]
        for name, level in (("blx", lambda h: h[0]), ("blx_b", lambda h: 1 - h[0]),
                            ("bly", lambda h: h[1]), ("bly_b", lambda h: 1 - h[1])):
            levels = [level(h) for h in stored]
            pts = steps(levels, [f"{t:.4g}e-9" for t in write_at])
            lines.append(f"V{name.upper()}{j} {name}{j}_s 0 {pwl(pts)}")
            lines.append(f"R{name.upper()}{j} {name}{j}_s {name}{j} {R_BITLINE}")
    lines.append("")

    lines.append(f"* keys from the latches, {R_KEY} ohm, changed in precharge")
    for j in range(BITS):
        levels = [int(key[j]) for key in KEYS]
        times = [search(k, -KEY_LEAD_NS) for k in range(nkeys)]
        lines.append(f"VKEY{j} key_q{j}_s 0 {pwl(steps(levels, times))}")
        lines.append(f"RKEY{j} key_q{j}_s key_q{j} {R_KEY}")
    lines.append("")

    lines.append(f"* step 1 and step 5 edges; pre_n falls {PRE_LAG_NS:g} ns after sl_en, as the sequencer drives it")
    for name, lag in (("phase", 0.0), ("pre", PRE_LAG_NS)):
        pts = [("0", 0)]
        for k in range(nkeys):
            pts += [(search(k), 0), (search(k, EDGE_NS), 1),
                    (search(k + 1, -PRECHARGE_NS - EDGE_NS + lag), 1), (search(k + 1, -PRECHARGE_NS + lag), 0)]
        lines.append(f"V{name.upper()} {name} 0 {pwl(pts)}")
    lines.append(f"RSLEN phase sl_en {R_PHASE}")
    lines.append(f"RPRE pre pre_n {R_PHASE}")
    lines.append("")

    lines.append("* match_en as the sequencer makes it: ml_done through two gates, cut at step 5")
    lines.append(f"* ml_done carries the top level's {fmt(ML_DONE_WIRE_FF)} fF route to the sequencer")
    lines.append(f"CDONE ml_done 0 {fmt(ML_DONE_WIRE_FF)}f")
    pts = [("0", 0)]
    for k in range(nkeys):
        lead = PRECHARGE_NS + STEP5_LEAD_NS
        pts += [(search(k + 1, -lead - EDGE_NS), 0), (search(k + 1, -lead), 1),
                (search(k + 1), 1), (search(k + 1, EDGE_NS), 0)]
    lines.append(f"VSTOP stop_s 0 {pwl(pts)}")
    lines.append(f"RSTOP stop_s stop {R_STOP}")
    lines.append("XPI1 done_b ml_done vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94")
    lines.append("XNI1 done_b ml_done 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26")
    lines.append("XPN1 en_p done_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3")
    lines.append("XPN2 match_en stop en_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3")
    lines.append("XNN1 match_en done_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26")
    lines.append("XNN2 match_en stop 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26")
    lines.append("")

    lines.append("* about 4 fF of gate load on every match output")
    for i in range(WORDS):
        lines.append(f"XPL{i} load{i} match{i} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94")
        lines.append(f"XNL{i} load{i} match{i} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26")
    lines.append("")

    lines.append(f".tran 100p {{{t0:.4g}e-9+{nkeys}*tp+{TAIL_NS:g}e-9}}")
    saves = ["v(vdda)", "i(vdda)", "v(phase)", "v(stop)", "v(sl_en)", "v(pre_n)", "v(match_en)", "v(ml_done)",
             "v(wl0)", "v(xarr.rml)", "v(xarr.rsl)", "v(xarr.xrep.miss)", "v(xarr.xrep.rmatch)"]
    saves += [f"v(match{i})" for i in range(WORDS)]
    saves += [f"v(xarr.ml{i})" for i in range(WORDS)]
    saves += [f"v(xarr.xsense{i}.miss)" for i in range(WORDS)]
    saves += [f"v(xarr.sl{j}) v(xarr.sl_b{j})" for j in range(BITS)]
    saves += [f"v(xarr.xc0_{j}.x) v(xarr.xc0_{j}.y)" for j in range(BITS)]
    lines.append(".save " + " ".join(saves))
    lines.append("")

    c = [".control", "run", "", "* levels", "meas tran vsup find v(vdda) at=1e-9",
         "let half = vsup/2", "let high = 0.9*vsup", "let low = 0.1*vsup", ""]

    c.append("* write of word 0 over its complement")
    c.append("meas tran twl when v(wl0)=$&half rise=2")
    c.append("let write_end = twl")
    first = [halves(ch) for ch in FIRST_WRITE]
    final = [halves(ch) for ch in STORED[0]]
    for j in range(BITS):
        for node, before, after in (("x", first[j][0], final[j][0]), ("y", first[j][1], final[j][1])):
            if before == after:
                continue
            edge, level = ("rise", "high") if after else ("fall", "low")
            c.append(f"meas tran tw{node}{j} when v(xarr.xc0_{j}.{node})=$&{level} {edge}=1 td=$&twl")
            c.append(f"let write_end = max(write_end, tw{node}{j})")
    c.append("let write_ns = (write_end - twl)*1e9")
    c.append("")

    c.append("* searches")
    c += ["let errors = 0", "let sl_ns = 0", "let miss_ns = 0", "let ml_done_ns = 0",
          "let miss_margin_ns = 1", "let match_en_margin_ns = 1", "let precharge_ns = 0",
          "let replica_precharge_ns = 0", "let replica_miss_ns = 0", "let match_ns = 0",
          "let ml_min_v_at_pre = 2*vsup", ""]
    for k, ((hits, single), key) in enumerate(zip(table, KEYS)):
        n = k + 1
        c.append(f"* key {n}: {key}, matches {' '.join(map(str, hits)) or 'none'}, "
                 f"one-bit misses {' '.join(f'{w}(bit {b})' for w, b in single.items()) or 'none'}")
        c.append(f"meas tran ph{n} when v(phase)=$&half rise={n}")
        c.append(f"meas tran en{n} when v(sl_en)=$&half rise={n}")
        c.append(f"meas tran st{n} when v(stop)=$&half rise={n}")
        c.append(f"meas tran pre{n} when v(pre_n)=$&half fall={n}")
        c.append(f"meas tran done{n} when v(ml_done)=$&half rise=1 td=$&ph{n}")
        c.append(f"meas tran men{n} when v(match_en)=$&half rise=1 td=$&ph{n}")
        c.append(f"meas tran rmiss{n} when v(xarr.xrep.miss)=$&half rise=1 td=$&ph{n}")
        c.append(f"meas tran undone{n} when v(ml_done)=$&half fall=1 td=$&pre{n}")
        c.append(f"let replica_miss_ns = max(replica_miss_ns, (rmiss{n} - en{n})*1e9)")
        c.append(f"let replica_precharge_ns = max(replica_precharge_ns, (undone{n} - pre{n})*1e9)")
        c.append(f"let sample = st{n} - 20e-12")
        c.append(f"let window = st{n} + 1.3e-9")
        c.append("let slowest = 0")
        for w, bit in single.items():
            line = f"sl{bit}" if key[bit] == "1" else f"sl_b{bit}"
            c.append(f"meas tran sl{n}_{w} when v(xarr.{line})=$&half rise=1 td=$&ph{n}")
            c.append(f"meas tran miss{n}_{w} when v(xarr.xsense{w}.miss)=$&half rise=1 td=$&ph{n}")
            c.append(f"let sl_ns = max(sl_ns, (sl{n}_{w} - en{n})*1e9)")
            c.append(f"let slowest = max(slowest, miss{n}_{w})")
        if single:
            c.append(f"let miss_ns = max(miss_ns, (slowest - en{n})*1e9)")
            c.append(f"let miss_margin_ns = min(miss_margin_ns, (done{n} - slowest)*1e9)")
            c.append(f"let match_en_margin_ns = min(match_en_margin_ns, (men{n} - slowest)*1e9)")
        c.append(f"let ml_done_ns = max(ml_done_ns, (done{n} - en{n})*1e9)")
        if hits:
            c.append(f"meas tran mr{n} when v(match{hits[0]})=$&half rise=1 td=$&men{n}")
            c.append(f"let match_ns = max(match_ns, (mr{n} - men{n})*1e9)")
        for w in range(WORDS):
            if w in hits:
                c.append(f"meas tran m{n}_{w} find v(match{w}) at=$&sample")
                c.append(f"let errors = errors + (m{n}_{w} lt half)")
            else:
                c.append(f"meas tran m{n}_{w} max v(match{w}) from=$&ph{n} to=$&window")
                c.append(f"let errors = errors + (m{n}_{w} gt half)")
        for w in [w for w in range(WORDS) if w not in hits]:
            c.append(f"meas tran p{n}_{w} when v(xarr.ml{w})=$&high rise=1 td=$&pre{n}")
            c.append(f"let precharge_ns = max(precharge_ns, (p{n}_{w} - pre{n})*1e9)")
        c.append(f"meas tran p{n}_r when v(xarr.rml)=$&high rise=1 td=$&pre{n}")
        c.append(f"let precharge_ns = max(precharge_ns, (p{n}_r - pre{n})*1e9)")
        if n > 1:
            c.append(f"meas tran rise{n} when v(pre_n)=$&half rise={n}")
            for w, node in [(w, f"ml{w}") for w in range(WORDS)] + [("r", "rml")]:
                c.append(f"meas tran v{n}_{w} find v(xarr.{node}) at=$&rise{n}")
                c.append(f"let ml_min_v_at_pre = min(ml_min_v_at_pre, v{n}_{w})")
        c.append("")

    c.append("* supply current over the searches, and idle with pre_n low at the end")
    c.append(f"meas tran end when v(phase)=$&half fall={nkeys}")
    c.append("meas tran iavg avg i(vdda) from=$&ph1 to=$&end")
    c.append("let run_end = time[length(time)-1]")
    c.append("let idle_start = run_end - 2e-9")
    c.append("meas tran iidle avg i(vdda) from=$&idle_start to=$&run_end")
    c.append("let array_avg_ua = -iavg*1e6")
    c.append("let array_idle_ua = -iidle*1e6")
    c.append("")
    for name in ("errors", "sl_ns", "miss_ns", "ml_done_ns", "replica_miss_ns", "miss_margin_ns",
                 "match_en_margin_ns", "match_ns", "precharge_ns", "replica_precharge_ns", "ml_min_v_at_pre", "write_ns", "array_avg_ua", "array_idle_ua"):
        c.append(f'echo "{name} = $&{name}"')
    c += [".endc", ".end"]
    lines += c
    return "\n".join(lines) + "\n"


def main():
    (ROOT / "spice" / "tcam_array.spice").write_text(array_netlist())
    (ROOT / "benches" / "array.sp").write_text(bench())


if __name__ == "__main__":
    main()
