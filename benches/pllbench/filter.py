"""Filter bench: the loop filter drawn at this corner, and its phase margin in the plan's loop.

The margin rows of the model bench scale the pump to a loop gain, and that gain counts the
filter resistor, so a resistor drawn wrong moves the loop's gain there and not its margin.
This bench holds the plan's pump current and oscillator gain instead, so the margin reads
the filter alone, in one AC run of a few seconds.
"""
import sys

from pllbench import fits, measure, ngspice, plan, vco

sys.path.insert(0, str(ngspice.project_root() / "model"))

import loop_equations  # noqa: E402


def plan_loop(resistance, c1, c2, ratio=plan.RATIO):
    """The plan's loop (100 uA, 450 MHz/V) with this filter's resistor and capacitors."""
    return loop_equations.Loop(current=plan.PLAN_CURRENT, resistance=resistance, c1=c1, c2=c2,
                               gain=plan.PLAN_GAIN, ratio=ratio, reference=plan.REFERENCE)


def figures_of(resistance, c1, c2, idle):
    loop = plan_loop(resistance, c1, c2)
    return {
        "r_ohm": resistance,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "idle_pf": idle * 1e12,
        "g_plan_n24": loop.loop_gain(),
        "pm_plan_n24_deg": loop.phase_margin(),
        "crossover_plan_n24_mhz": loop.crossover() / 1e6,
    }


def run():
    c = ngspice.corner()
    resistance, c1, c2, idle = fits.filter_values(c, vco.vcal(c))
    measure.report(figures_of(resistance, c1, c2, idle))
    return 0


if __name__ == "__main__":
    sys.exit(run())
