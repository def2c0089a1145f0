def rotator_code(eye_centre, clock_at_zero, clock_at_eight, unit_interval, period):
    """Rotator code, modulo one UI (16 codes), that moves a data clock edge onto the eye centre.

    Times are absolute: eye_centre is one instant of the eye centre, clock_at_zero and
    clock_at_eight are the sampling instants of one data clock at codes 0 and 8. The step
    a code and its sign come from the two clock instants.
    """
    codes_per_ui = 16
    lsb = unit_interval / codes_per_ui
    moved = (clock_at_eight - clock_at_zero + period / 2) % period - period / 2
    step = moved / 8
    if abs(abs(step) - lsb) > 0.5 * lsb:
        raise ValueError(f"the rotator moves {step * 1e12:.1f} ps a code, not about {lsb * 1e12:.2f} ps")

    wanted = (eye_centre - clock_at_zero) % unit_interval
    return round(wanted / step) % codes_per_ui
