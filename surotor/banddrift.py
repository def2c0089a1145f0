import re

import numpy as np

from surotor import freqpick, ringchar, rotator

LSB_PS = ringchar.PERIOD_PS / rotator.CODES

# the tracker's window, in frequency steps either side of the reference
WINDOW_STEPS = 0.75

# ends of the range as (temperature C, supply V), cold at the high supply and hot at the low one,
# where the ring on one code runs fastest and slowest
ENDS = ((-40.0, 1.26), (125.0, 1.14))


class DriftError(Exception):
    pass


def at_condition(env, folder, temperature, vdd):
    """A copy of env whose runs are at temperature and vdd, with its own header and run folder.

    The corner's header sets both once (`.temp` and `.param vdd`), and every source of the benches
    takes env's vdd.
    """
    text = env["header"].read_text()
    for pattern in (r"^\.temp[ \t]+\S+[ \t]*$", r"^\.param vdd=\S+[ \t]*$"):
        if len(re.findall(pattern, text, re.M)) != 1:
            raise DriftError(f"the header {env['header']} holds no single line matching {pattern!r}")
    text = re.sub(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}", text, flags=re.M)
    text = re.sub(r"^\.param vdd=\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return {**env, "header": header, "dir": folder, "vdd": vdd}


def path(start, stop, points):
    """points conditions (temperature, vdd) evenly from start to stop, both included."""
    if points < 2:
        raise DriftError(f"a path needs both ends, not {points} points")
    shares = np.linspace(0.0, 1.0, points)
    return [tuple(float(a + share * (b - a)) for a, b in zip(start, stop)) for share in shares]


def decision(estimate, step, window=WINDOW_STEPS):
    """Code change (-1, 0 or +1) for an estimated main-ring count over the window, step the counts of one code step.

    A ring fast by more than window steps is slowed by one code, one slow by as much is sped up.
    """
    for name, value in (("estimate", estimate), ("step", step)):
        if isinstance(value, bool) or not np.isfinite(value):
            raise DriftError(f"{name} {value!r} is not a finite number")
    if not step > 0:
        raise DriftError(f"a code step of {step} counts does not raise the frequency")
    residual = estimate - freqpick.WINDOW
    if residual > window * step:
        return -1
    if residual < -window * step:
        return 1
    return 0


def rotator_shift(steps, step_shift_ps):
    """Rotator codes that undo the lock phase's move over steps frequency steps up.

    step_shift_ps is the clocks' move for one frequency code up (later positive, as
    surotor.ringchar.step_shift gives it), and a higher rotator code moves every clock one LSB earlier.
    """
    if isinstance(steps, bool) or int(steps) != steps or not np.isfinite(step_shift_ps):
        raise DriftError(f"steps {steps!r} and shift {step_shift_ps!r} must be a whole number and a finite one")
    return int(round(steps * step_shift_ps / LSB_PS))
