import os
import re
import subprocess
from pathlib import Path

from drusk import netlist

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

# process corner, supply and temperature of each signoff corner
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.2, temp=27),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=0),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, temp=85),
}


def header(corner):
    """Model lines of one corner, for decks run outside signoff."""
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


def spiceinit(folder):
    """ngspice reads .spiceinit from its working folder; one thread a run."""
    lines = ["set num_threads=1"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def failures(log):
    """Lines of an ngspice log that void its run: errors, failed measures, aborted analyses."""
    return [line.strip() for line in log.split("\n")
            if line.lstrip().lower().startswith("error")
            or re.search(r"\bmeas\b.*\bfailed", line, re.I)
            or re.search(r"\baborted\b", line, re.I)]


def values(log):
    """Figures printed as `name = number` by print or meas; a later line wins."""
    found = {}
    for match in re.finditer(r"^[ \t]*(\w+)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$",
                             log, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


TIMESTEP = re.compile(r"timestep too small", re.I)
TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.M | re.I)


def finer(deck_text):
    """The deck with the maximum step of every tran line halved."""
    def halve(match):
        try:
            step = netlist.number(match.group(2))
        except ValueError as error:
            raise RuntimeError(f"tran line: {error}") from error
        return f"{match.group(1)}{step / 2:.6g}{match.group(3)}"
    text, count = TRAN.subn(halve, deck_text)
    if count == 0:
        raise RuntimeError("the deck has no tran line with a maximum step")
    return text


def run(deck_text, folder, name="run", retry=True):
    """Run one deck in batch mode; raise on a simulator error, a failed measure or an abort.

    A transient that stops with "timestep too small" is run once more with half the maximum
    step, and the log of that run starts with timestep_retries = 1. The stop depends on the
    step history at a latch strobe, not on the circuit (doc/notes/timestep-retry.rst).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failures(log)
    if (result.returncode != 0 or bad) and retry and TIMESTEP.search(log):
        log = run(finer(deck_text), folder, f"{name}_finer", retry=False)
        return f"timestep_retries = 1\n{log}"
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed in {deck}: {reason} (see {name}.log)")
    return log


def spectrum(path):
    """Frequency and value columns of a wrdata file of one noise vector."""
    freq, value = [], []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if len(parts) < 2:
            continue
        freq.append(float(parts[0]))
        value.append(float(parts[1]))
    if len(freq) < 10:
        raise RuntimeError(f"spectrum {path} has {len(freq)} points")
    return freq, value


def sample_figures(run, bench, corner, name):
    """{sample: figure} over the mismatch samples of one bench at one corner of a
    `signoff sim` or `signoff run` folder, from each run's command.log."""
    found = {}
    for log in Path(run, "spec", bench).glob(f"{corner}_sample_*/command.log"):
        number = re.fullmatch(rf"{corner}_sample_(\d+)", log.parent.name)
        if not number:
            continue
        figures = values(log.read_text())
        if name not in figures:
            raise RuntimeError(f"no {name} in {log}")
        found[int(number.group(1))] = figures[name]
    if not found:
        raise RuntimeError(f"no {bench} samples at {corner} in {run}")
    return dict(sorted(found.items()))

