# Noise figure from an ngspice noise run

import math

import numpy as np

from rfmeas import (BOLTZMANN, ZERO_CELSIUS, MeasurementError, Parser, check_scale, progress,
                    read_columns, report, run)

STANDARD_KELVIN = 290.0


def noise_factor(density, rsource, kelvin):
    """Noise factor referred to a 290 K source, from the input-referred EMF density."""
    # Remove the excess noise of a source that sits at the corner temperature, not 290 K
    four_k_r = 4.0 * BOLTZMANN * rsource
    excess = density**2 - four_k_r * (kelvin - STANDARD_KELVIN)
    return excess / (four_k_r * STANDARD_KELVIN)


def main():
    parser = Parser(description="Noise figure at one frequency, referred to a 290 K source.")
    parser.add_argument("file", help="wrdata file of the noise spectrum")
    parser.add_argument("--freq", type=float, required=True, help="frequency (Hz)")
    parser.add_argument("--rsource", type=float, required=True, help="source resistance (ohm)")
    parser.add_argument("--temp-c", type=float, required=True, help="circuit temperature (C)")
    args = parser.parse_args()
    if not args.rsource > 0:
        raise MeasurementError(f"source resistance {args.rsource:g} ohm must be positive")

    # Read the input-referred density
    progress(f"reading {args.file}")
    columns = read_columns(args.file, ["frequency", "inoise_spectrum"])
    frequency = columns["frequency"]
    density = columns["inoise_spectrum"]
    check_scale(frequency, args.file, strict=True)
    if not frequency[0] <= args.freq <= frequency[-1]:
        raise MeasurementError(
            f"{args.file}: {args.freq:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    vn = float(np.interp(args.freq, frequency, density))
    progress(f"input noise {vn:.4g} V/sqrt(Hz) at {args.freq:g} Hz")

    # Refer to a 290 K source
    kelvin = args.temp_c + ZERO_CELSIUS
    factor = noise_factor(vn, args.rsource, kelvin)
    progress(f"source at {kelvin:.2f} K, noise factor {factor:.4g}")
    if not factor > 0 or not math.isfinite(factor):
        raise MeasurementError(f"noise factor {factor:g} has no dB value")
    report({"nf_db": 10.0 * math.log10(factor)})


if __name__ == "__main__":
    run(main)
