# ----------------------------------------------------------------------------
# noise_post.py  first integrator in-band noise from frozen-phase spectra
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import G1, in_band_noise, integrated_power
from model.spice_data import SpiceDataError, fail, read_wrdata

OSR           = 128
PERIOD        = 976.5625e-9
BAND          = (10.0, 4000.0)
CM_ERROR_MAX  = 5.0


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def read_spectrum(path):
    data = read_wrdata(path, ["onoise_spectrum"])
    return data["scale"], data["onoise_spectrum"]


def cds_flicker_power(freq, psd, low=BAND[0], high=BAND[1], spacing=PERIOD / 2):
    """In-band power (V^2) of an input-referred density after CDS.

    The stored error and the integrating sample are spacing apart, so the
    density is shaped by |1 - exp(-j 2 pi f spacing)|^2. Returns the shaped
    and the unshaped power over low..high.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or freq.ndim != 1:
        raise ValueError("freq and psd must be 1-D arrays of equal length")
    if freq[0] > low or freq[-1] < high:
        raise ValueError(
            f"sweep {freq[0]:.3g}..{freq[-1]:.3g} Hz does not cover the band "
            f"{low:g}..{high:g} Hz")

    # band on a fine log grid, density interpolated in log-log
    grid = np.geomspace(low, high, 2001)
    density = np.exp(np.interp(np.log(grid), np.log(freq),
                               np.log(np.maximum(psd, 1e-30) ** 2)))
    shaping = 4 * np.sin(np.pi * grid * spacing) ** 2
    return float(trapezoid(density * shaping, grid)), float(trapezoid(density, grid))


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def noise_budget(phase1, phase2, ota, g1=G1, osr=OSR):
    """Input-referred in-band noise of the first integrator, in uV rms.

    phase1 is the density of the charge held at the end of phase 1 (across
    Cs minus across Cc), which maps one-to-one to the input. phase2 is the
    density across Cf at the end of phase 2, which maps through g1. ota is
    the OTA input noise density in the band, which CDS shapes. The OTA
    flicker that reaches the phase-1 density below fs/2 is counted there as
    sampled white noise, although CDS removes most of it, so the total
    errs high.
    """
    freq2, psd2 = phase2
    referred2 = (freq2, np.asarray(psd2, dtype=float) / g1)
    flicker, unshaped = cds_flicker_power(*ota)

    total = in_band_noise([phase1, referred2], osr, 1.0, flicker)
    return {
        "in_band_noise_uv":    1e6 * total,
        "phase1_uv":           1e6 * np.sqrt(integrated_power(*phase1) / osr),
        "phase2_uv":           1e6 * np.sqrt(integrated_power(*referred2) / osr),
        "flicker_uv":          1e6 * np.sqrt(flicker),
        "flicker_no_cds_uv":   1e6 * np.sqrt(unshaped),
    }


def read_op_check(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: file not found")
    errors = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            errors[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise SpiceDataError(f"{path}:{number}: garbled line '{line}'") from None
        if not np.isfinite(errors[fields[0]]):
            raise SpiceDataError(f"{path}:{number}: value is not finite")
    for name in ("cm_error_p1_mv", "cm_error_p2_mv"):
        if name not in errors:
            raise SpiceDataError(f"{path}: missing {name}")
    return errors


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        errors = read_op_check(folder / "op_check.txt")
        phase1 = read_spectrum(folder / "noise_p1.txt")
        phase2 = read_spectrum(folder / "noise_p2.txt")
        sampled_cs = read_spectrum(folder / "noise_cs.txt")
        sampled_cc = read_spectrum(folder / "noise_cc.txt")
        ota = read_spectrum(folder / "noise_ota.txt")
        figures = noise_budget(phase1, phase2, ota)
        figures["phase1_cs_uv"] = 1e6 * np.sqrt(integrated_power(*sampled_cs) / OSR)
        figures["phase1_cc_uv"] = 1e6 * np.sqrt(integrated_power(*sampled_cc) / OSR)
    except (SpiceDataError, ValueError) as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in errors.items():
        print(f"op_{name} = {value:.4g}")

    worst = max(abs(value) for value in errors.values())
    if worst > CM_ERROR_MAX:
        fail(f"operating-point output common mode is {worst:.3g} mV from the "
             f"transient's, above {CM_ERROR_MAX:g} mV")


if __name__ == "__main__":
    main()
