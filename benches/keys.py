"""Stored words and search keys of the 64-key pattern, with the expected results.

python3 benches/keys.py [--seed N] [--out tests/cases/pattern.txt]

Every word matches one base key and differs from it only by don't-care bits, so that
all 16 can match at once. The don't-care masks are searched from the seed until a key
exists for every case that the pattern needs.
"""
import argparse
import pathlib
import random
import sys

WORDS = 16
BITS = 8
KEYS = 64


def matches(word, key):
    """word is a string of '0', '1', 'X', most significant bit first."""
    for i, c in enumerate(word):
        bit = (key >> (BITS - 1 - i)) & 1
        if c != "X" and int(c) != bit:
            return False
    return True


def result(words, key):
    hits = [i for i, w in enumerate(words) if matches(w, key)]
    addr = hits[0] if hits else 0
    return addr, int(bool(hits)), int(len(hits) >= 2), hits


def misses_by_one(word, key):
    wrong = 0
    for i, c in enumerate(word):
        bit = (key >> (BITS - 1 - i)) & 1
        if c != "X" and int(c) != bit:
            wrong += 1
    return wrong == 1


def missing(masks):
    """Cases that no key reaches, for don't-care masks around the base key 0."""
    table = {}
    for key in range(1 << BITS):
        table[key] = [w for w, m in enumerate(masks) if key & ~m == 0]
    found = set()
    for key, hits in table.items():
        found.add(("count", len(hits)))
        if hits:
            found.add(("lowest", hits[0]))
        found.add(("set", tuple(hits)))
    need = {("count", c) for c in range(WORDS + 1)} | {("lowest", i) for i in range(WORDS)}
    need |= {("set", (15,)), ("set", (0, 15)), ("set", (13,)), ("set", (12, 13))}
    lost = len(need - found)
    # word 15 alone with words 0 to 3 each one bit off
    if not any(hits == [15] and all(bin(key & ~masks[w]).count("1") == 1 for w in range(4))
               for key, hits in table.items()):
        lost += 1
    # a full block and a block with no match, the same block
    if not any(any(set(range(4 * b, 4 * b + 4)) <= set(h) for h in table.values())
               and any(h and not set(range(4 * b, 4 * b + 4)) & set(h) for h in table.values())
               for b in range(4)):
        lost += 1
    return lost, table


def search_masks(rng):
    """Hill-climb from random masks, flipping one don't-care bit at a time."""
    masks = [rng.randrange(1 << BITS) for _ in range(WORDS)]
    lost, _ = missing(masks)
    for _ in range(20000):
        if lost == 0:
            return masks
        trial = list(masks)
        trial[rng.randrange(WORDS)] ^= 1 << rng.randrange(BITS)
        score, _ = missing(trial)
        if score <= lost:
            masks, lost = trial, score
    raise RuntimeError("no word set with every case; try another seed")


def to_words(masks, base):
    words = []
    for mask in masks:
        chars = []
        for i in range(BITS):
            position = BITS - 1 - i
            chars.append("X" if mask >> position & 1 else str(base >> position & 1))
        words.append("".join(chars))
    return words


def cases(words):
    table = {k: result(words, k)[3] for k in range(1 << BITS)}
    need = {}
    for count in range(WORDS + 1):
        need[f"count {count}"] = [k for k, h in table.items() if len(h) == count]
    for i in range(WORDS):
        need[f"lowest {i}"] = [k for k, h in table.items() if h and h[0] == i]
    need["word 15 alone"] = [k for k, h in table.items() if h == [15]]
    need["words 0 and 15"] = [k for k, h in table.items() if h == [0, 15]]
    need["word 13 alone"] = [k for k, h in table.items() if h == [13]]
    need["words 12 and 13"] = [k for k, h in table.items() if h == [12, 13]]
    need["15 alone, 0 to 3 one bit off"] = [
        k for k in need["word 15 alone"] if all(misses_by_one(words[i], k) for i in range(4))]
    blocks = {}
    for b in range(4):
        full = [k for k, h in table.items() if set(range(4 * b, 4 * b + 4)) <= set(h)]
        empty = [k for k, h in table.items() if h and not set(range(4 * b, 4 * b + 4)) & set(h)]
        if full and empty:
            blocks[b] = (full, empty)
    need["block"] = blocks
    if any(not v for v in need.values()):
        raise RuntimeError("a case is missing from the word set")
    return need


def build(seed):
    rng = random.Random(seed)
    words = to_words(search_masks(rng), rng.randrange(1 << BITS))
    need = cases(words)

    pick = lambda name: rng.choice(need[name])  # noqa: E731
    block = rng.choice(sorted(need["block"]))
    full, empty = need["block"][block]
    keys = [
        # ordered pairs
        pick("15 alone, 0 to 3 one bit off"), pick("words 0 and 15"),
        pick("word 13 alone"), pick("words 12 and 13"),
        pick("count 16"), pick("count 0"),
        rng.choice(full), rng.choice(empty),
        pick("word 15 alone"), pick("words 0 and 15"),
    ]
    keys += [pick(f"count {c}") for c in range(WORDS + 1)]
    keys += [pick(f"lowest {i}") for i in range(WORDS)]
    while len(keys) < KEYS:
        keys.append(rng.randrange(1 << BITS))
    wake = pick("word 15 alone")
    return words, wake, keys[:KEYS]


def write(words, wake, keys, seed, path):
    lines = [f"# written by benches/keys.py --seed {seed}; do not edit",
             "# word  stored (bit 7 first, X = don't care)"]
    lines += [f"word {i:2d} {w}" for i, w in enumerate(words)]
    addr, hit, multi, hits = result(words, wake)
    lines.append("# key  value  addr hit multi  matching words")
    lines.append(f"wake {wake:08b} {addr} {hit} {multi} {','.join(map(str, hits)) or '-'}")
    for n, key in enumerate(keys):
        addr, hit, multi, hits = result(words, key)
        lines.append(f"key {n:2d} {key:08b} {addr} {hit} {multi} {','.join(map(str, hits)) or '-'}")
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """Stored words, the wake key and the 64 keys, each as (key, addr, hit, multi)."""
    words, wake, keys = [], None, []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        f = line.split()
        try:
            if f[0] == "word":
                if int(f[1]) != len(words) or len(f[2]) != BITS or set(f[2]) - set("01X"):
                    raise ValueError
                words.append(f[2])
            elif f[0] in ("wake", "key"):
                value = f[1] if f[0] == "wake" else f[2]
                rest = f[2:5] if f[0] == "wake" else f[3:6]
                entry = (int(value, 2), *map(int, rest))
                if f[0] == "wake":
                    wake = entry
                else:
                    keys.append(entry)
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    if len(words) != WORDS or wake is None or len(keys) != KEYS:
        raise ValueError(f"{path}: need {WORDS} words, a wake key and {KEYS} keys")
    for key, addr, hit, multi in [wake] + keys:
        if result(words, key)[:3] != (addr, hit, multi):
            raise ValueError(f"{path}: expected result of key {key:08b} disagrees with the words")
    return words, wake, keys


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed", type=int, default=130)
    ap.add_argument("--out", default="tests/cases/pattern.txt")
    args = ap.parse_args()
    words, wake, keys = build(args.seed)
    write(words, wake, keys, args.seed, pathlib.Path(args.out))
    print(f"{args.out}: {len(words)} words, {len(keys)} keys")


if __name__ == "__main__":
    sys.exit(main())
