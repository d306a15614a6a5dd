# ============================================================================
# cml_post.py  figures of the CML 2/3 stage bench
# ============================================================================
"""Post script of benches/cml.sp: reads cml.dat in $SIGNOFF_DIR and prints
f_max_ghz, f_max_shifter_ghz, power_mw and shifter_ma. Exits non-zero when the
table is missing or gives no figure."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import cml, ngspice  # noqa: E402

POWER_AT = 3.6e9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = ngspice.read_table(folder / "cml.dat")
    found = cml.steps(table, vdd)
    for step in found:
        print(f"step {step.frequency / 1e9:.2f} GHz: {step.periods} periods, {step.commands} commands, "
              f"stage {'right' if step.right else 'WRONG'}, shifter {'right' if step.shifter_right else 'WRONG'}")

    # stage and bias, and the shifter alone, over the step nearest 3.6 GHz
    nearest = min(found, key=lambda step: abs(step.frequency - POWER_AT))
    shifter = -cml.step_mean(table, "i(vshift)", nearest.frequency)
    power = vdd * (shifter - cml.step_mean(table, "i(vdd)", nearest.frequency))

    print(f"f_max_ghz = {cml.highest_right(found) / 1e9:.4g}")
    print(f"f_max_shifter_ghz = {cml.highest_right(found, 'shifter_right') / 1e9:.4g}")
    print(f"power_mw = {power * 1e3:.4g}")
    print(f"shifter_ma = {shifter * 1e3:.4g}")

    # ngspice's own analysis time of the deck's one transient
    timing = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / "run.log").read_text())
    if not timing:
        raise ValueError("run.log holds no analysis time")
    print(f"cpu_min = {float(timing[-1]) / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a missing table or figure must fail the bench
        print(f"cml bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
