from dataclasses import dataclass

# the kit's table grids, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)

# slews run from 20% to 80%, so a straight ramp's full swing takes slew / 0.6
SLEW_SHARE = 0.6

# set-up edges, and the first edge after the operating point
SETUP_SLEW = SLEWS[0]
FIRST_EDGE = 0.3

# the calibration run sees each output edge at the least and greatest load in a long window,
# and every later window is its settle time with a margin
CALIBRATION_WINDOW = 30.0
CALIBRATION_STEP = 0.020
SETTLE_SHARE = 0.99
SETTLE_MARGIN = 1.5
SETTLE_FLOOR = 0.2

# largest step: a share of the output's slew at the load, within these bounds; the input ramp
# needs none, because its corners are time points. An output of unit drive reaches the floor
# below 0.04 pF; at 6 ps the steps study of c2_1 at the fast corner kept slews within 0.46 ps
# of a 0.5 ps run (0.25 ps at 4 ps) and the largest delay miss at 1.23 ps, for about a sixth
# less CPU
STEP_SHARE = 25
STEP_MIN = 0.006
STEP_MAX = 0.040
# an input edge that leaves the output alone gives energy and capacitance only; at this step
# both stay within 0.02 fJ and 1% of a 0.5 ps run, at half the cost of the timing step
LONE_STEP = 0.010

# sharp bends: a probe simulates an interval's midpoint on the first and last line of the other
# axis, and a whole line is added where linear interpolation misses it by more than the tolerance.
# The first interval of each axis is always probed, because no parabola through grid points sees
# the bend that a cell's own load puts at light loads; the others are probed where the parabolas
# through their neighbours miss. Halves of an added interval are probed where it missed by more
# than BEND_HALVES tolerances, since halving takes a parabola's miss down by four. Each axis takes
# at most BEND_MOST lines.
BEND_SHARE = 0.02
BEND_FLOOR = 0.5e-12  # s, as the tables are kept
BEND_MOST = 3
BEND_ROUNDS = 2
BEND_HALVES = 4


def ramp(slew):
    return slew / SLEW_SHARE


@dataclass(frozen=True)
class Timing:
    # output settle times at the least and greatest load and the output slew at the greatest,
    # ns, from the calibration run
    settle_low: float
    settle_high: float
    slew_high: float

    def settle(self, load):
        share = (load - LOADS[0]) / (LOADS[-1] - LOADS[0])
        return SETTLE_FLOOR + SETTLE_MARGIN * (self.settle_low + share * (self.settle_high - self.settle_low))

    def step(self, load):
        return min(STEP_MAX, max(STEP_MIN, self.slew_high * load / LOADS[-1] / STEP_SHARE))


def tolerance(value):
    return max(BEND_SHARE * abs(value), BEND_FLOOR)


def missed(low, high, middle):
    # how many tolerances the line between two grid values misses the simulated midpoint by
    return abs(middle - (low + high) / 2) / tolerance(middle)


def _quadratic(xs, ys, x):
    total = 0.0
    for i in range(3):
        term = ys[i]
        for j in range(3):
            if j != i:
                term *= (x - xs[j]) / (xs[i] - xs[j])
        total += term
    return total


def estimate(index, values, low):
    # the miss of linear interpolation at an interval's midpoint, read from the parabolas
    # through the interval and each neighbour, in tolerances
    x = (index[low] + index[low + 1]) / 2
    line = (values[low] + values[low + 1]) / 2
    misses = [0.0]
    for first in (low - 1, low):
        if 0 <= first and first + 2 < len(index):
            middle = _quadratic(index[first:first + 3], values[first:first + 3], x)
            misses.append(abs(middle - line) / tolerance(middle))
    return max(misses)


def midpoint(low, high):
    return round((low + high) / 2, 6)


def probes(axis, intervals, index_1, index_2):
    # (slew, load) pairs at the midpoints of the intervals, on the extreme lines of the other axis
    lines = (index_2[0], index_2[-1]) if axis == 0 else (index_1[0], index_1[-1])
    found = []
    for low, high in intervals:
        middle = midpoint(low, high)
        for line in lines:
            found.append((middle, line) if axis == 0 else (line, middle))
    return found
