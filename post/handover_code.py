"""The code at the start of the buffer's hand-over, from the handover bench (handover_op.dat).

Columns: the swept input (first column) and vswd, the switch diode's voltage. The switch's
current grows as exp(vswd / n U_T), so vswd 80 mV below its largest value marks about 5 % of
the tail on the switch: the start of the hand-over, where pair 2's feed is slowest. vin_ho_v
is the first input where vswd rises through that level (interpolated), and code_ho is
round(vin_ho_v x 256 / vref), which must lie within 8..255.
"""

import numpy as np

import table

BELOW_MAX = 0.08


def measure(args):
    data = table.read_table(args.dir / "handover_op.dat")
    vin = data.scale()
    vswd = data.column("vswd")
    if len(vin) < 3:
        table.fail(f"handover_op.dat: only {len(vin)} rows")
    table.need_increasing(vin, "handover_op.dat: input", strict=True)
    level = float(np.max(vswd)) - BELOW_MAX
    rises = [when for when, sense in table.crossings(vin, vswd, level) if sense > 0]
    if not rises:
        table.fail("handover_op.dat: vswd never rises through its hand-over level")
    vin_ho = rises[0]
    code = int(round(vin_ho * 256.0 / args.vref))
    if not 8 <= code <= 255:
        table.fail(f"hand-over at {vin_ho:.4f} V is code {code}, outside 8..255")
    return [("vin_ho_v", vin_ho), ("code_ho", float(code))]


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0], vref=True)))
