"""Residual offset seen by the converter"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bitstream import MeasurementError, printed_values  # noqa: E402

# The bridge's source impedance at each virtual ground: Rp, Rn and Rdac in parallel.
BRIDGE_OHMS = 53.5e3

NAMES = ("vid_uv", "pin_a_pa", "pin_b_pa")


def averages(text):
    """The averages that the offset deck printed: A - B in uV, and the currents
    from A and B into int1's input pins in pA."""
    return printed_values(text, NAMES)


def converter_offset(vid_uv, pin_a_pa, pin_b_pa, ohms=BRIDGE_OHMS):
    """Input offset that the converter integrates, in uV.

    A current that int1 draws from a virtual ground through its input pin
    leaves the node beside C1, as a bridge voltage across its source impedance
    would: the converter sees A - B plus that impedance times the difference
    of the pin currents.
    """
    return vid_uv + ohms * (pin_a_pa - pin_b_pa) * 1e-6


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        if not os.path.isfile(log):
            raise MeasurementError(f"{log}: no such file")
        found = averages(open(log).read())
    except MeasurementError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    signed = converter_offset(found["vid_uv"], found["pin_a_pa"], found["pin_b_pa"])
    print(f"pin_offset_uv = {signed - found['vid_uv']:.6g}")
    print(f"signed_offset_uv = {signed:.6g}")
    print(f"offset_uv = {abs(signed):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
