# ============================================================================
# startup_post.py                   start time of both pulses
# ============================================================================

import os
import pathlib
import sys

from mastro.measure import MeasureError, frequency_ghz, read_table, start_time_ns

PULSES = ((1.01e-9, 4.0e-9), (5.01e-9, 8.0e-9))   # EN at half swing, end of the pulse
FAIL   = 99.0


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "startup.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, difference = table["time"], table["v(ckp)"] - table["v(ckn)"]

    starts = []
    for number, (enable, end) in enumerate(PULSES, start=1):
        window = (t >= enable) & (t <= end)
        try:
            start = start_time_ns(t[window], difference[window], vdd, enable)
            # the pulse must keep running after it starts: 4 periods at the least
            frequency_ghz(t[window], difference[window], enable + start * 1e-9, min_periods=4)
        except MeasureError as error:
            print(f"# pulse {number}: {error}")
            start = FAIL
        starts.append(start)
        print(f"t_start_pulse{number}_ns = {start:.4f}")

    print(f"t_start_ns = {max(starts):.4f}")
    print(f"start_repeat_ps = {abs(starts[1] - starts[0]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
