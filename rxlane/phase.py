"""Phase code of the rotator to its 15 thermometer bits and two polarity bits."""

CODES = 64
STEPS = 16
CELLS = 15


def control_bits(code):
    """Return (TH0..TH14, POLI, POLQ) for phase code 0 to 63.

    A set TH bit steers its cell to the Q pair, a set POLI inverts I and a set POLQ inverts Q.
    Within a quadrant, step m moves cell m. Quadrants 0 and 2 fill the thermometer towards Q,
    quadrants 1 and 3 empty it back towards I, and each quadrant boundary flips one polarity bit,
    so neighbouring codes (63 and 0 included) differ in exactly one bit.
    """
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"phase code {code!r} is not an integer from 0 to {CODES - 1}")
    quadrant, step = divmod(code, STEPS)
    if quadrant % 2 == 0:
        thermometer = [1 if cell < step else 0 for cell in range(CELLS)]
    else:
        thermometer = [1 if cell >= step else 0 for cell in range(CELLS)]
    polarity_i = 1 if quadrant in (1, 2) else 0
    polarity_q = 1 if quadrant in (2, 3) else 0
    return thermometer, polarity_i, polarity_q
