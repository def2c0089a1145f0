import numpy as np

from surotor import measure, ringchar, spice, trackchar

# the main ring's dac reference and replica bias, which load bias's idac and irep outputs in the lane
MAIN_LOADS = [
    "xdacdiode idac idac vss vss sg13_lv_nmos w=2u l=2u m=4",
    "xrepdiode irep irep vss vss sg13_lv_nmos w=2u l=2u m=4",
    "rctle1 ictle1 vss 10k",
    "rctle2 ictle2 vss 10k",
]

# averaged over whole clktrack periods after two periods of settling; from ringchar's snapshot start the current
# falls by 0.4 % over the first 30 ns at tt, and the window that starts at 8 ns reads 0.17 % above the settled value
SETTLE = 16e-9
PERIODS = 2
CLKTRACK_PERIOD = 8e-9


def netlist(env, code, stop, output_load):
    """The tracking ring alone on one frequency code, every injector off, the reference running.

    It takes idac from bias, as in the lane, and runs on a supply of its own, vddtrack.
    """
    ports = " ".join(ringchar.FREQUENCY_BITS[4:] + ringchar.FREQUENCY_BITS[:4])
    lines = [f"vdd vdd 0 {env['vdd']}", "vss vss 0 0", "iiref vdd iref 50u", f"vddtrack vddtrack 0 {env['vdd']}"]
    lines += ringchar.reference_lines(stop)
    lines += ringchar.control_lines(env, [(0.0, code, None)])
    lines += ["xbias iref ictle1 ictle2 irep idac vdd vss bias", *MAIN_LOADS]
    lines += [
        f"xtrack refp refn idac {ports} clktrack vddtrack vss trackring",
        f"clogic clktrack 0 {trackchar.CLKTRACK_LOAD}",
        f"cout clktrack 0 {output_load}",
        ringchar.start_condition(env).replace("xclock.", "xtrack."),
    ]
    return lines


def whole_periods(edges, after, periods=PERIODS):
    """Start and end of the first `periods` whole clock periods that begin after `after`."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise trackchar.TrackError("clock edges must be finite and rising in time")
    if not periods >= 1:
        raise trackchar.TrackError(f"need one or more periods, not {periods}")
    later = edges[edges > after]
    if later.size < periods + 1:
        raise trackchar.TrackError(f"{later.size} clock edges after {after * 1e9:.2f} ns, where {periods} periods "
                                   f"need {periods + 1}")
    return float(later[0]), float(later[periods])


def supply(env, code, bit_rate, output_load, name="trackcurrent"):
    """The tracking ring's mean supply current (A), its energy per lane bit (pJ) and clktrack's frequency (Hz)."""
    stop = SETTLE + (PERIODS + 1.5) * CLKTRACK_PERIOD
    vectors = {"clktrack": "v(clktrack)", "supply": "-i(vddtrack)"}
    data = spice.run(env, name, netlist(env, code, stop, output_load), f"tran {ringchar.TRAN_STEP} {stop}", vectors,
                     [trackchar.TRACKRING], klu=True)
    times = data["time"]
    start, end = whole_periods(measure.clock_edges(times, data["clktrack"], env["vdd"] / 2), SETTLE)
    return {
        "supply_a": trackchar.mean_current(times, data["supply"], start, end),
        "energy_pj_per_bit": measure.energy_pj_per_bit(times, data["supply"], env["vdd"], start, end, bit_rate),
        "clktrack_hz": PERIODS / (end - start),
    }
