"""Slot timing of the channel, for benches that drive the phases themselves."""

CYCLE = 50e-9
SLOT_CYCLES = 20
EDGE = 1e-9
WAIT = 12                        # wake-up wait after the synchroniser, in cycles
SYNC = 2                         # synchroniser flops on the release of PD

# high from the start of the first cycle to the end of the last
SLOT_PHASES = {
    "jrst": (0, 0),
    "rst": (0, 3),
    "sr": (0, 6),
    "jtx": (8, 8),
    "ss": (9, 16),
    "qrst": (0, 1),
    "rd": (2, 19),
    "latch": (18, 19),
}

# end of SR to end of SS of one pair
CDS_INTERVAL = (SLOT_PHASES["ss"][1] - SLOT_PHASES["sr"][1]) * CYCLE


def slot_start(slot, first=0.0):
    return first + slot * SLOT_CYCLES * CYCLE


def strobe(start):
    """Rise of LATCH in the slot that starts at start."""
    return start + SLOT_PHASES["latch"][0] * CYCLE


def sample_ends(start):
    """Ends of SR and of SS in the slot that starts at start."""
    return tuple(start + (SLOT_PHASES[phase][1] + 1) * CYCLE for phase in ("sr", "ss"))


def pulses(slots, first=0.0):
    """High intervals of every block phase over a list of (slot, sampling pair) entries."""
    out = {name: [] for name in ("jrst", "jtx", "rst", "qrst", "latch",
                                  "sra", "ssa", "rda", "srb", "ssb", "rdb")}
    for slot, pair in slots:
        other = "b" if pair == "a" else "a"
        t0 = slot_start(slot, first)
        for phase, (c0, c1) in SLOT_PHASES.items():
            span = (t0 + c0 * CYCLE, t0 + (c1 + 1) * CYCLE)
            if phase in ("sr", "ss"):
                out[phase + pair].append(span)
            elif phase == "rd":
                out["rd" + other].append(span)
            else:
                out[phase].append(span)
    return out


def power_down(spans, start, release):
    """The phases with PD high from start to release, as the sequencer drives them.

    PD sets JRST, JTX, RST and QRST and clears every other phase at once. The release falls
    half a cycle before a clock edge. JRST and JTX fall once the synchroniser has passed it,
    RST and QRST stay high through the wait, and the first slot starts at the time returned.
    """
    if release <= start:
        raise ValueError("power-down: the release must follow the start")
    edge = release + CYCLE / 2
    awake = edge + SYNC * CYCLE
    first = edge + (SYNC + WAIT) * CYCLE
    out = {}
    for name, sig in spans.items():
        out[name] = [(s, e) for s, e in sig if e <= start or s >= first]
        out[name] += [(s, start) for s, e in sig if s < start < e]
    for name in ("jrst", "jtx"):
        out[name].append((start, awake))
    for name in ("rst", "qrst"):
        out[name].append((start, first))
    return out, first


def merge(spans, edge=EDGE):
    """Join spans that overlap or touch, so a phase held across slots is one pulse."""
    out = []
    for start, stop in sorted(spans):
        if out and start <= out[-1][1] + edge:
            out[-1] = (out[-1][0], max(out[-1][1], stop))
        else:
            out.append((start, stop))
    return out


def pwl(spans, high, low=0.0, edge=EDGE):
    """PWL text for a signal that is high over the given (start, stop) spans."""
    points = [(0.0, low)]
    for start, stop in sorted(spans):
        if start == 0.0 and len(points) == 1:
            points = [(0.0, high), (stop, high), (stop + edge, low)]
            continue
        if start < points[-1][0] + edge:
            raise ValueError(f"overlapping or touching spans at {start:.4g} s")
        points += [(start, low), (start + edge, high), (stop, high), (stop + edge, low)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
