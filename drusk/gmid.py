import csv
from pathlib import Path


def load(path):
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        rows.append({key: (value if key == "device" else float(value)) for key, value in row.items()})
    return rows


def at_gm_id(rows, device, length, gm_id):
    """Interpolate one table row at a target gm/ID (strong side of the weak-inversion plateau)."""
    curve = [r for r in rows if r["device"] == device and abs(r["l_um"] - length) < 1e-9]
    if not curve:
        raise ValueError(f"no {device} curve at L={length} um")
    curve.sort(key=lambda r: r["vgs"])
    for low, high in zip(curve, curve[1:]):
        if low["gm_id"] >= gm_id >= high["gm_id"]:
            t = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
            return {key: (low[key] + t * (high[key] - low[key]) if key != "device" else device)
                    for key in low}
    raise ValueError(f"gm/ID {gm_id} outside the {device} L={length} um table")
