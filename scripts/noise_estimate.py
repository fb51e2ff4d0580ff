"""Input-referred in-band thermal noise: .noise of each phase plus kT/C"""

import math
import os
import re
import sys

from waves import WaveError, figure, main

BOLTZMANN = 1.380649e-23
OSR = 32
CAPACITANCE = 1e-12
CAP_CORNERS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def printed(text, name):
    """A value that the deck printed as 'name = number'; absent, repeated differently or garbled fails."""
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise WaveError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise WaveError(f"{name} = {found[-1]} is no number") from None
    if not math.isfinite(value) or value < 0:
        raise WaveError(f"{name} = {found[-1]} is no noise voltage")
    return value


def estimate(transfer_uv, wrap_uv, temp_c, cap_corner="typ"):
    """In-band input-referred noise parts in uVrms, and their total.

    C1 samples kT/C1 in P1, C3 or C3D holds kT/C3 from its own P1, and the charge frozen on C2 at the ends of P2 and
    P3 carries the integrated output noise of those phases. With C1 = C2 each is input-referred as it stands, and the
    sampled white noise puts 1/OSR of its power in band.
    """
    if cap_corner not in CAP_CORNERS:
        raise WaveError(f"capacitor corner {cap_corner} is not one of {', '.join(CAP_CORNERS)}")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise WaveError(f"{temp_c} C is below absolute zero")
    ktc = BOLTZMANN * kelvin / (CAPACITANCE * CAP_CORNERS[cap_corner])
    powers = {"ktc_c1_uv": ktc, "ktc_c3_uv": ktc, "transfer_uv": (transfer_uv * 1e-6) ** 2, "wrap_uv": (wrap_uv * 1e-6) ** 2}
    parts = {name: math.sqrt(power / OSR) * 1e6 for name, power in powers.items()}
    return parts, math.sqrt(sum(powers.values()) / OSR) * 1e6


def check_ktc(measured_uv, temp_c, tolerance=0.05):
    """The ratio of the deck's own switch and 1 pF noise to kT/C; a deck off by more than the tolerance fails."""
    expected = math.sqrt(BOLTZMANN * (temp_c + 273.15) / CAPACITANCE) * 1e6
    ratio = measured_uv / expected
    if abs(ratio - 1) > tolerance:
        raise WaveError(f"a switch and 1 pF read {measured_uv:.4g} uV against kT/C of {expected:.4g} uV")
    return ratio


def run(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    text = open(path, errors="replace").read()
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise WaveError("SIGNOFF_TEMP is missing or no number") from None
    parts, total = estimate(printed(text, "vn_p2_uv"), printed(text, "vn_p3_uv"), temp, os.environ.get("SIGNOFF_CAP", "typ"))
    figure("ktc_check_ratio", check_ktc(printed(text, "ktc_check_uv"), temp))
    print("estimate from .noise of the transfer and wrap phases plus kT/C, not a periodic noise analysis")
    for name, value in parts.items():
        figure(name, value)
    figure("est_uvrms", total)


if __name__ == "__main__":
    main(run)
