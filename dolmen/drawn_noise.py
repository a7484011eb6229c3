"""int1_noise with the noise gain of the drawn int1 (python3 -m dolmen.drawn_noise, under signoff)."""

import math
import os
import re
import subprocess
from pathlib import Path

from dolmen import kit, null_noise
from dolmen.measure import MeasureError

DECK = kit.ROOT / "benches" / "int1_noise.sp"

# cap_cmim of the kit's typical corner: 1.5 fF/um2 and 0.04 fF/um of edge
MIM_AREA_F = 1.5e-15
MIM_EDGE_F = 40e-18

# The figure is an estimate, like int1_noise. Each Cs top plate of the drawn int1 carries wiring
# capacitance, and the part of it that the plate switches against moves charge into Cint every
# cycle, as Cd does. So it adds to the noise gain (Cs + Cd + Cwire)/Cs of the OTA and null terms
# and to the charge of the sampled kT/C. The plate goes from VCM (phi1) to its virtual ground
# (phi2), and so does every summing node on the same side in every slice, so wiring between them
# carries no charge into the sum of the slices and is left out. Wiring to a summing node of the
# other side moves twice the differential charge and counts twice. The rest counts once.
SIDES = {"p": ("ctp", "cbp", "vgp"), "n": ("ctn", "cbn", "vgn")}
OPPOSITE = {"p": "n", "n": "p"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower()[:1] not in SCALE:
        raise MeasureError(f"{text!r} is not a value")
    number = float(match.group(1)) * SCALE[match.group(2).lower()[:1]]
    if not math.isfinite(number):
        raise MeasureError(f"{text!r} is not finite")
    return number


def mim(width_um, length_um):
    return MIM_AREA_F * width_um * length_um + MIM_EDGE_F * 2 * (width_um + length_um)


def capacitors(text):
    """MIM devices and plain capacitors of a flat netlist as (net, net, farads, is_mim)."""
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.+":
            continue
        head = tokens[0][0].lower()
        if head == "x" and len(tokens) >= 4 and tokens[3].lower() == "cap_cmim":
            params = dict(token.lower().split("=", 1) for token in tokens[4:] if "=" in token)
            if "w" not in params or "l" not in params:
                raise MeasureError(f"MIM without w and l: {line.strip()}")
            farads = mim(value(params["w"]) * 1e6, value(params["l"]) * 1e6)
            found.append((tokens[1].lower(), tokens[2].lower(), farads, True))
        elif head == "c" and len(tokens) >= 4:
            farads = value(tokens[3])
            if farads < 0:
                raise MeasureError(f"negative capacitance: {line.strip()}")
            found.append((tokens[1].lower(), tokens[2].lower(), farads, False))
    return found


def weight(net, side):
    """How many times wiring from a top plate on 'side' to 'net' counts in the noise gain."""
    match = re.fullmatch(r"xs\d+_(\w+)", net)
    kind = match.group(1) if match else None
    if kind in (SIDES[side][0], SIDES[side][2]):
        return 0
    if kind in (SIDES[OPPOSITE[side]][0], SIDES[OPPOSITE[side]][2]):
        return 2
    return 1


def top_plates(text):
    """Cs, Cd and switched wiring of every slice side, {(slice, side): dict} in farads.

    Cs is the MIM from the top plate to the input plate, Cd every other MIM on the top plate,
    and the wiring the plain capacitors on it, each taken weight() times.
    """
    caps = capacitors(text)
    slices = sorted({int(m.group(1)) for a, b, _, _ in caps for m in
                     (re.fullmatch(r"xs(\d+)_ctp", a), re.fullmatch(r"xs(\d+)_ctp", b)) if m})
    if not slices:
        raise MeasureError("the netlist has no slice top plate (xsN_ctp): not a flat int1")
    plates = {}
    for index in slices:
        for side, (top, bottom, _) in SIDES.items():
            top, bottom = f"xs{index}_{top}", f"xs{index}_{bottom}"
            sampling = switched = wiring = 0.0
            found = False
            for a, b, farads, is_mim in caps:
                if top not in (a, b) or a == b:
                    continue
                other = b if a == top else a
                if is_mim and other == bottom:
                    sampling += farads
                elif is_mim:
                    switched += farads
                else:
                    found = True
                    wiring += weight(other, side) * farads
            if sampling <= 0:
                raise MeasureError(f"slice {index}: no Cs from {top} to {bottom}")
            if switched <= 0:
                raise MeasureError(f"slice {index}: no Cd on {top}")
            if not found:
                raise MeasureError(f"slice {index}: {top} has no wiring capacitance, so the netlist is not extracted")
            plates[(index, side)] = dict(cs=sampling, cd=switched, wire=wiring)
    return plates


def slice_gains(plates):
    """Noise gain of each slice, the mean of its two sides' (Cs + Cd + Cwire)/Cs."""
    gains = {}
    for (index, side), plate in plates.items():
        gains.setdefault(index, []).append((plate["cs"] + plate["cd"] + plate["wire"]) / plate["cs"])
    if any(len(pair) != 2 for pair in gains.values()):
        raise MeasureError("every slice needs both sides")
    return {index: sum(pair) / 2 for index, pair in gains.items()}


def noise_gain(plates):
    """One gain for the four-slice average: each slice's OTA noise is independent, so the
    average takes the rms of the slice gains."""
    gains = list(slice_gains(plates).values())
    if len(gains) != null_noise.SLICES:
        raise MeasureError(f"{len(gains)} slices, expected {null_noise.SLICES}")
    return math.sqrt(sum(g * g for g in gains) / len(gains))


def ktc_scale(plates):
    """Sampled kT/C of the drawn plates over that of their MIMs alone, in amplitude."""
    switched = sum(p["cs"] + p["cd"] + p["wire"] for p in plates.values())
    bare = sum(p["cs"] + p["cd"] for p in plates.values())
    return math.sqrt(switched / bare)


def drawn_noise(terms, plates):
    """noise_uv from the deck's terms with the drawn gain and kT/C."""
    return null_noise.input_noise(terms["ota_slice_uv"], terms["ktc_uv"] * ktc_scale(plates),
                                  terms["null_slice_uv"], gain=noise_gain(plates))


def deck(header, netlist):
    text = DECK.read_text()
    _, body = text.split("\n", 1)
    return (f"int1_noise with the drawn int1 in its netlist\n.include {header}\n.include {netlist}\n"
            f"{body}")


def run(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.run_spiceinit_text(folder))
    (folder / "run.sp").write_text(deck(header, netlist))
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    lines = (folder / "run.log").read_text().splitlines()
    bad = [line for line in lines if line.lower().startswith(("error", "fatal"))]
    if proc.returncode != 0 or bad:
        raise MeasureError(f"{folder}: ngspice failed ({(bad or [f'exit {proc.returncode}'])[0]})")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run under signoff")
    plates = top_plates(Path(netlist).read_text())
    run(folder / "deck", header, netlist)
    terms = null_noise.figures(folder / "deck")

    for (index, side), plate in sorted(plates.items()):
        print(f"top_plate_s{index}{side}_ff = {plate['wire'] * 1e15:.2f}")
    for name in ("ota_slice_uv", "null_slice_uv", "ktc_uv"):
        print(f"{name} = {terms[name]:.4f}")
    print(f"noise_gain = {noise_gain(plates):.4f}")
    print(f"ktc_drawn_uv = {terms['ktc_uv'] * ktc_scale(plates):.4f}")
    print(f"noise_uv = {drawn_noise(terms, plates):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"drawn_noise: {error}")
