"""Draws the datasheet's plots from a signoff run folder: the model's transfer, INL and spectrum at
one corner from the parameters that the model bench left there, the settling of the MDAC from the
mdac_settle runs, and the transistor spectrum from `make spectrum` where it has been run.

    python3 tools/plot_datasheet.py build/signoff/badc_cyclic10 ff_hot
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ideal import BITS, VREF  # noqa: E402
from model.loop import convert  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.spectrum import CYCLES, RECORD, bin_powers, linearity, sine_record, sndr_db  # noqa: E402

DOC = ROOT / "doc"


def parameters_at(folder, corner):
    path = folder / "spec" / "model" / corner / "parameters.json"
    if not path.exists():
        sys.exit(f"no {path}: run the model bench at {corner} first")
    saved = json.loads(path.read_text())
    seed = saved.pop("seed")
    saved["ota_gain"] = tuple(tuple(pair) for pair in saved["ota_gain"])
    return Parameters(**saved), seed


def transfer_and_inl(parameters, corner):
    inl, dnl = linearity(parameters)
    codes = np.arange(1, 2**BITS)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7.5), sharex=False)

    vin = np.linspace(-0.55, 0.55, 4001)
    top.plot(vin, convert(vin, parameters), lw=0.8)
    top.set_xlabel("differential input (V)")
    top.set_ylabel("code")
    top.set_title(f"Model transfer, INL and DNL at {corner}")
    top.grid(alpha=0.3)

    middle.plot(codes, inl, lw=0.6)
    middle.set_ylabel("INL (LSB)")
    middle.grid(alpha=0.3)
    bottom.plot(codes[:-1], dnl, lw=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "transfer_inl.png", dpi=90)
    return float(np.abs(inl).max()), float(np.abs(dnl).max())


def spectrum_db(codes):
    power = bin_powers(codes)
    return 10 * np.log10(power / power.max() + 1e-30)


def spectrum(parameters, seed, corner, transistor):
    codes = convert(sine_record(), parameters, np.random.default_rng(seed))
    model_sndr = sndr_db(codes)
    figure, axes = plt.subplots(1, 2 if transistor else 1, figsize=(10 if transistor else 7, 4), squeeze=False)

    frequency = np.arange(1, RECORD // 2 + 1) / RECORD
    axes[0][0].plot(frequency, spectrum_db(codes), lw=0.5)
    axes[0][0].set_title(f"Model, {corner}, 4096 points, fin = {CYCLES}/4096 fs: SNDR {model_sndr:.1f} dB")
    for name, (corner_codes, sndr) in (transistor or {}).items():
        count = len(corner_codes)
        axes[0][1].plot(np.arange(1, count // 2 + 1) / count, spectrum_db(corner_codes), marker="o", ms=3, lw=0.8,
                        label=f"{name}: SNDR {sndr:.1f} dB")
    if transistor:
        axes[0][1].set_title("Transistors, 64 points, fin = 31/64 fs")
        axes[0][1].legend()
    for axis in axes[0]:
        axis.set_xlabel("frequency (fs)")
        axis.set_ylabel("dBFS")
        axis.set_ylim(-120, 5)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum.png", dpi=90)
    return model_sndr


def settling(folder):
    figure, axis = plt.subplots(figsize=(7, 4))
    drawn = 0
    for corner in ("tt", "ss_cold"):
        run = folder / "spec" / "mdac_settle" / corner
        for case in ("0.5", "-0.5"):
            path = run / f"settle_{case}"
            if not path.exists():
                sys.exit(f"no {path}: run mdac_settle at {corner} first")
            data = np.loadtxt(path)
            time, residue, p1 = data[:, 0], data[:, 1], data[:, 3]
            # from the rising edge of the held p1, where the residue's step starts
            rises = np.flatnonzero((p1[:-1] < 0.9) & (p1[1:] >= 0.9))
            start = time[rises[-1]]
            after = time >= start
            final = residue[-1]
            axis.semilogy((time[after] - start) * 1e9, np.abs(residue[after] - final) * 1e3 + 1e-6,
                          lw=0.8, label=f"{corner}, x = {case} V")
            drawn += 1
    axis.axvline(350, color="grey", ls="--", lw=0.8)
    axis.axhline(0.49, color="grey", ls=":", lw=0.8)
    axis.set_xlim(0, 600)
    axis.set_ylim(1e-4, 1e3)
    axis.set_xlabel("time after p1 rises (ns)")
    axis.set_ylabel("|residue - final| (mV)")
    axis.set_title("MDAC settling, full-scale residue")
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(DOC / "settling.png", dpi=90)
    return drawn


def transistor_codes():
    """Codes that `make spectrum` left in build/spectrum, by corner, with their SNDR."""
    found = {}
    for path in sorted((ROOT / "build" / "spectrum").glob("codes_*.csv")):
        codes = np.loadtxt(path, delimiter=",", skiprows=1, usecols=2, dtype=int)
        found[path.stem.removeprefix("codes_")] = (codes, sndr_db(codes, cycles=31))
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py build/signoff/CONFIG CORNER")
    folder, corner = Path(sys.argv[1]), sys.argv[2]
    parameters, seed = parameters_at(folder, corner)
    inl, dnl = transfer_and_inl(parameters, corner)
    print(f"transfer_inl.png: INL {inl:.3f} LSB, DNL {dnl:.3f} LSB at {corner}")
    print(f"spectrum.png: model SNDR {spectrum(parameters, seed, corner, transistor_codes()):.2f} dB at {corner}")
    print(f"settling.png: {settling(folder)} cases")
    print(f"full scale +-{VREF} V")


if __name__ == "__main__":
    main()
