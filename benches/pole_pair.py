"""The pole pair of lp, fitted with a third real pole: H(s) (a0 + a1 s + a2 s^2 + a3 s^3) = 1 by least squares over
complex points of lp, each weighted by its own gain, so that every point counts by its relative error. The cubic
splits into the real pole and the pole pair, whose natural frequency is f0 and whose damping gives Q."""
import math

# s is taken in units of 2 pi times this frequency, so that the four coefficients are of one size near f0
UNIT_HZ = 50e3
# a real root beyond this many units (50 MHz) lies far outside any fit band: the data hold no third pole
FAR = 1000.0


def read(path):
    """(frequency, complex lp) rows of an ngspice wrdata file of one complex vector: frequency, real, imaginary."""
    rows = []
    with open(path) as lines:
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}: line {number} has {len(fields)} fields, not 3")
            try:
                frequency, real, imaginary = (float(field) for field in fields)
            except ValueError:
                raise ValueError(f"{path}: line {number} is not three numbers") from None
            if not all(math.isfinite(value) for value in (frequency, real, imaginary)) or frequency <= 0:
                raise ValueError(f"{path}: line {number} holds {line.strip()}")
            rows.append((frequency, complex(real, imaginary)))
    return rows


def solve(matrix, rhs):
    """Gaussian elimination with partial pivoting."""
    size = len(rhs)
    work = [list(row) + [value] for row, value in zip(matrix, rhs)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if work[pivot][column] == 0:
            raise ValueError("singular fit")
        work[column], work[pivot] = work[pivot], work[column]
        for row in range(column + 1, size):
            factor = work[row][column] / work[column][column]
            for k in range(column, size + 1):
                work[row][k] -= factor * work[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(work[row][k] * result[k] for k in range(row + 1, size))
        result[row] = (work[row][size] - known) / work[row][row]
    return result


def cubic(rows):
    """a0 to a3 of the fit, with s in units of 2 pi UNIT_HZ."""
    if len(rows) < 8:
        raise ValueError(f"{len(rows)} points, too few for a fit of four coefficients")
    equations = []
    for frequency, gain in rows:
        s = 1j * frequency / UNIT_HZ
        terms = [gain * s ** power for power in range(4)]
        equations.append(([term.real for term in terms], 1.0))
        equations.append(([term.imag for term in terms], 0.0))
    normal = [[sum(row[i] * row[j] for row, _ in equations) for j in range(4)] for i in range(4)]
    rhs = [sum(row[i] * value for row, value in equations) for i in range(4)]
    return solve(normal, rhs)


def real_root(a):
    """A real root of a0 + a1 x + a2 x^2 + a3 x^3 (a3 not 0), by bisection inside the Cauchy bound."""
    bound = 1 + max(abs(value / a[3]) for value in a[:3])
    value = lambda x: ((a[3] * x + a[2]) * x + a[1]) * x + a[0]
    low, high = -bound, bound
    if value(low) * value(high) > 0:
        raise ValueError("the cubic has no sign change inside its root bound")
    for _ in range(400):
        middle = (low + high) / 2
        if value(low) * value(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def split(a):
    """The quadratic c0 + c1 s + c2 s^2 of the pole pair, and the real pole (None for a quadratic fit).

    The cubic is written as (1 - s/r) (c0 + c1 s + c2 s^2), which stays exact when the real root r is far away."""
    if a[3] == 0:
        return a[:3], None
    r = real_root(a)
    if r == 0:
        raise ValueError("the fit has a pole at s = 0")
    c0 = a[0]
    c1 = a[1] + c0 / r
    c2 = a[2] + c1 / r
    return [c0, c1, c2], r


def fit(rows):
    """f0 (Hz) and Q of lp's pole pair, and its real pole (Hz, or None when the fit puts it beyond FAR)."""
    a = cubic(rows)
    (c0, c1, c2), r = split(a)
    if c1 * c1 >= 4 * c0 * c2 or c0 * c2 <= 0:
        raise ValueError("the fit has no complex pole pair")
    if r is not None and abs(r) > FAR:
        r = None
    if c1 / c2 <= 0 or (r is not None and r >= 0):
        raise ValueError("the fit has a pole in the right half-plane")
    w0 = math.sqrt(c0 / c2)
    return w0 * UNIT_HZ, c2 * w0 / c1, None if r is None else -r * UNIT_HZ
