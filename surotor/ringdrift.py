import functools
import math
import re

from surotor import ringchar, spice, trackchar

# one code, counted free with the reference held still at the corner's temperature and at the far end of
# the range; the ratio of the two is the drift, which the model applies to every code alike
DRIFT_CODE = 40
COLD_C = -40.0
HOT_C = 125.0

TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class DriftError(Exception):
    pass


def header_temperature(text):
    """The one `.temp` of a simulation header, in degrees C."""
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise DriftError(f"the header sets the temperature {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise DriftError(f"the header's temperature {found[0]!r} is not a number") from None


def other_temperature(temperature):
    """The end of the range farther from temperature."""
    return HOT_C if temperature - COLD_C <= HOT_C - temperature else COLD_C


def header_at(text, temperature):
    return TEMPERATURE.sub(f".temp {temperature:g}", text)


def drift_pct_per_c(base_hz, other_hz, base_c, other_c):
    """Frequency change per degree, percent of the frequency at base_c."""
    if not (base_hz > 0 and other_hz > 0):
        raise DriftError(f"frequencies must be positive, got {base_hz} and {other_hz}")
    if base_c == other_c:
        raise DriftError("the two temperatures are the same")
    return 100 * (other_hz / base_hz - 1) / (other_c - base_c)


def track_offset_pct(main_hz, track_hz):
    """The tracking ring's frequency above the main ring's on the same code, percent of the main ring's."""
    for name, value in (("main", main_hz), ("tracking", track_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DriftError(f"the {name} ring's frequency {value!r} is not a positive number")
    return 100 * (track_hz / main_hz - 1)


def characterise(env, code=DRIFT_CODE):
    """Free-running frequency of one code at env's temperature and at the other end of the range, and the
    tracking ring's offset from the main ring on that code at env's temperature.

    The offset is read as freq_pick counts both rings, every injector off and the reference running.
    """
    text = env["header"].read_text()
    base_c = header_temperature(text)
    other_c = other_temperature(base_c)
    other_header = env["dir"] / "drift_header.spice"
    other_header.write_text(header_at(text, other_c))
    other_env = dict(env, header=other_header)

    def count(run_env, name):
        return ringchar.free_frequencies(run_env, name, [code], False, ringchar.SURVEY_WINDOW, klu=True)[code]

    base_hz, other_hz, rings = spice.side_by_side([
        (count, (env, "drift_base")),
        (count, (other_env, "drift_other")),
        (functools.partial(trackchar.both_rings, divided=False), (env, code, base_c, "drift_track")),
    ])
    return {
        "code": code,
        "base_c": base_c,
        "other_c": other_c,
        "base_hz": base_hz,
        "other_hz": other_hz,
        "drift_pct_per_c": drift_pct_per_c(base_hz, other_hz, base_c, other_c),
        "main_hz": rings["main_hz"],
        "track_hz": rings["track_hz"],
        "track_offset_pct": track_offset_pct(rings["main_hz"], rings["track_hz"]),
    }
