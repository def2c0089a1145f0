import os

import numpy as np

SCALE = 2 * np.pi * 1e9
MAX_ERROR = 0.1


def read_response(path):
    """Frequency and complex response from an ngspice wrdata file of one complex vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected frequency, real and imaginary parts")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 8:
        raise ValueError(f"{path}: {len(rows)} points, too few to fit")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must rise from above zero")
    return frequency, data[:, 1] + 1j * data[:, 2]


def fit_stage(frequency, response, top=4e9, iterations=20):
    """Zero and two poles of (b0 + b1 s) / (1 + a1 s + a2 s^2) fitted up to top, in Hz."""
    # Sanathanan-Koerner iteration, with s in units of 2 pi GHz for conditioning
    keep = frequency <= top
    if keep.sum() < 8:
        raise ValueError("too few points below the fit's top frequency")
    s = 2j * np.pi * frequency[keep] / SCALE
    h = response[keep]
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = np.stack([np.ones_like(s), s, -h * s, -h * s * s], axis=1) / weight[:, None]
        target = h / weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        b0, b1, a1, a2 = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = np.abs(1 + a1 * s + a2 * s * s)
    if b1 == 0 or a2 == 0:
        raise ValueError("fit found no zero or no second pole")
    zero = -b0 / b1
    poles = np.roots([a2, a1, 1.0])
    if zero >= 0 or np.any(poles.real >= 0):
        raise ValueError("fit put a zero or pole in the right half plane")
    model = (b0 + b1 * s) / (1 + a1 * s + a2 * s * s)
    error = np.max(np.abs(model - h) / np.abs(h))
    low, high = sorted(np.abs(poles) * SCALE / (2 * np.pi))
    return {
        "dc": b0,
        "zero_hz": abs(zero) * SCALE / (2 * np.pi),
        "pole_low_hz": low,
        "pole_high_hz": high,
        "error": error,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    for stage in ("ctle1", "ctle2"):
        result = fit_stage(*read_response(os.path.join(folder, f"{stage}_response.txt")))

        # a stage that no longer looks like one zero over two poles has no estimate to give
        if result["error"] > MAX_ERROR:
            raise SystemExit(f"{stage}: fit misses the response by {result['error']:.0%}")
        print(f"{stage}_zero_mhz = {result['zero_hz'] / 1e6:.1f}")
        print(f"{stage}_pole_low_ghz = {result['pole_low_hz'] / 1e9:.3f}")
        print(f"{stage}_pole_high_ghz = {result['pole_high_hz'] / 1e9:.3f}")
        print(f"{stage}_fit_error_pct = {100 * result['error']:.2f}")


if __name__ == "__main__":
    main()
