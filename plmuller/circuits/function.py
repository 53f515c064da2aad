from collections import deque
from dataclasses import dataclass
from itertools import product

from .model import CircuitError

LEVELS = {"L": 0, "H": 1}
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Arc:
    pin: str
    edge: str
    output: str
    kind: str
    sides: tuple

    @property
    def sense(self):
        return "positive_unate" if self.edge == self.output else "negative_unate"


@dataclass(frozen=True)
class Lone:
    pin: str
    edge: str
    sides: tuple


@dataclass(frozen=True)
class Event:
    # one input edge from a settled state: the levels before it, the pin that moves and the
    # stored level before and after
    vector: tuple
    pin: int
    before: int
    after: int


def edge_of(before, after):
    return "rise" if after > before else "fall"


class Function:
    def __init__(self, inputs, rows, name="cell", resets=()):
        self.name = name
        self.inputs = tuple(inputs)
        self.resets = tuple(resets)
        for pin in self.resets:
            if pin not in self.inputs:
                raise CircuitError(f"{name}: reset pin {pin} is not an input")
        self.rows = []
        for row in rows:
            words = row.inputs.split()
            if len(words) != len(self.inputs):
                raise CircuitError(f"{name}: statetable row {row} does not give {len(self.inputs)} inputs")
            if set(words) - {"L", "H", "-"} or row.state not in ("L", "H", "-") or row.next not in ("L", "H", "N"):
                raise CircuitError(f"{name}: statetable row {row} holds an entry other than L, H, - or N")
            self.rows.append((tuple(words), row.state, row.next))
        if not self.rows:
            raise CircuitError(f"{name}: the statetable has no rows")

    def next(self, vector, state):
        found = set()
        for words, stored, after in self.rows:
            if any(word != "-" and LEVELS[word] != level for word, level in zip(words, vector)):
                continue
            if stored != "-" and LEVELS[stored] != state:
                continue
            found.add(state if after == "N" else LEVELS[after])
        shown = " ".join("LH"[level] for level in vector)
        if not found:
            raise CircuitError(f"{self.name}: no statetable row takes inputs {shown} with state {state}")
        if len(found) > 1:
            raise CircuitError(f"{self.name}: statetable rows disagree on inputs {shown} with state {state}")
        return found.pop()

    def forced(self, vector):
        # the stored level that the inputs set whatever was stored, else None
        levels = {self.next(vector, state) for state in (0, 1)}
        return levels.pop() if len(levels) == 1 else None

    def starts(self):
        return [(vector, self.forced(vector)) for vector in product((0, 1), repeat=len(self.inputs))
                if self.forced(vector) is not None]

    def settled(self):
        # every (inputs, stored level) reachable from a forcing vector by one input at a time
        starts = self.starts()
        if not starts:
            raise CircuitError(f"{self.name}: no input vector sets the stored level")
        seen = set(starts)
        queue = deque(starts)
        while queue:
            vector, state = queue.popleft()
            for i in range(len(self.inputs)):
                moved = tuple(1 - level if j == i else level for j, level in enumerate(vector))
                after = (moved, self.next(moved, state))
                if after not in seen:
                    seen.add(after)
                    queue.append(after)
        return sorted(seen)

    def events(self):
        found = []
        for vector, state in self.settled():
            for i in range(len(self.inputs)):
                moved = tuple(1 - level if j == i else level for j, level in enumerate(vector))
                found.append(Event(vector, i, state, self.next(moved, state)))
        return found

    def idle(self):
        # the level of each reset input at which it leaves the stored level to the others
        levels = {}
        for pin in self.resets:
            i = self.inputs.index(pin)
            free = [level for level in (0, 1)
                    if any(self.forced(vector) is None
                           for vector in product((0, 1), repeat=len(self.inputs)) if vector[i] == level)]
            if len(free) != 1:
                raise CircuitError(f"{self.name}: the reset input {pin} has no single idle level")
            levels[pin] = free[0]
        return levels

    def path(self, vector, state, entered=False):
        # the shortest walk of single-input edges from a forcing vector to a settled state; an
        # entered walk ends with an edge into the state, even where the state is a forcing one.
        # a state with every reset idle is walked to as in a handshake, the resets held idle
        # throughout, where that reaches it
        target = (tuple(vector), state)
        starts = self.starts()
        if target in starts and not entered:
            return target, []
        idle = self.idle()
        held = [self.inputs.index(pin) for pin in idle]
        if entered and held and all(vector[i] == idle[self.inputs[i]] for i in held):
            quiet = [start for start in starts if all(start[0][i] == idle[self.inputs[i]] for i in held)]
            found = self._walk(target, quiet, [i for i in range(len(self.inputs)) if i not in held])
            if found is not None:
                return found
        found = self._walk(target, starts, range(len(self.inputs)))
        if found is None:
            raise CircuitError(f"{self.name}: the state {target} cannot be reached")
        return found

    def _walk(self, target, starts, moving):
        back = {start: None for start in starts}
        queue = deque(starts)
        while queue:
            here = queue.popleft()
            for i in moving:
                moved = tuple(1 - level if j == i else level for j, level in enumerate(here[0]))
                after = (moved, self.next(moved, here[1]))
                if after == target:
                    walk = [self.inputs[i]]
                    while back[here] is not None:
                        here, pin = back[here]
                        walk.append(pin)
                    return here, walk[::-1]
                if after not in back:
                    back[after] = (here, self.inputs[i])
                    queue.append(after)
        return None

    def kind(self, pin, level, moved_to):
        # a reset pin at its active level sets the stored level alone, whatever the other inputs
        # and state; a data input whose level does the same (c2asym_1's B) stays combinational
        if pin not in self.resets:
            return "combinational"
        i = self.inputs.index(pin)
        for vector in product((0, 1), repeat=len(self.inputs)):
            if vector[i] != level:
                continue
            if any(self.next(vector, state) != moved_to for state in (0, 1)):
                return "combinational"
        return "clear" if moved_to == 0 else "preset"

    def arcs(self):
        # (pin, edge, output edge, kind) -> side states, each the other inputs' levels
        groups = {}
        for event in self.events():
            if event.after == event.before:
                continue
            pin = self.inputs[event.pin]
            edge = edge_of(event.vector[event.pin], 1 - event.vector[event.pin])
            output = edge_of(event.before, event.after)
            kind = self.kind(pin, 1 - event.vector[event.pin], event.after)
            side = event.vector[:event.pin] + event.vector[event.pin + 1:]
            groups.setdefault((pin, edge, output, kind), set()).add(side)
        return [Arc(pin, edge, output, kind, tuple(sorted(sides)))
                for (pin, edge, output, kind), sides in sorted(groups.items(), key=order(self.inputs))]

    def start(self, arc, side):
        # the settled state just before an arc's edge in one side state
        i = self.inputs.index(arc.pin)
        level = 0 if arc.edge == "rise" else 1
        return side[:i] + (level,) + side[i:], 0 if arc.output == "rise" else 1

    def lones(self):
        # input edges that leave the stored level alone, with the other inputs and the level
        groups = {}
        for event in self.events():
            if event.after != event.before:
                continue
            pin = self.inputs[event.pin]
            edge = edge_of(event.vector[event.pin], 1 - event.vector[event.pin])
            side = event.vector[:event.pin] + event.vector[event.pin + 1:] + (event.before,)
            groups.setdefault((pin, edge), set()).add(side)
        return [Lone(pin, edge, tuple(sorted(sides)))
                for (pin, edge), sides in sorted(groups.items(), key=order(self.inputs))]

    def others(self, pin):
        return tuple(name for name in self.inputs if name != pin)

    def when(self, arc):
        # name exactly the measured side states; an unreachable one would shorten the expression,
        # but the tables hold nothing for it. a clear or preset arc stays unconditional, as the
        # kit writes its resets, because the reset sets the level whatever the others are
        if arc.kind != "combinational":
            return ""
        return expression(self.others(arc.pin), arc.sides)

    def state_of(self, lone, side, node):
        # a Liberty condition naming one side state of a lone edge, the node last
        names = self.others(lone.pin) + (node,)
        return "&".join(("!" if level == 0 else "") + name for name, level in zip(names, side))

    def lone_start(self, lone, side):
        i = self.inputs.index(lone.pin)
        level = 0 if lone.edge == "rise" else 1
        levels = side[:-1]
        return levels[:i] + (level,) + levels[i:], side[-1]


def order(inputs):
    def key(item):
        (pin, edge, *rest), _ = item
        return (inputs.index(pin), EDGES.index(edge), *rest)
    return key


def cubes(width, minterms):
    # prime implicants of a small function, then the fewest that cover it, first found in order
    minterms = set(minterms)
    if not minterms:
        return []
    primes = set()
    current = {tuple(term) for term in minterms}
    while current:
        merged = set()
        used = set()
        for a in current:
            for b in current:
                differ = [i for i in range(width) if a[i] != b[i]]
                if len(differ) == 1 and None not in (a[differ[0]], b[differ[0]]):
                    merged.add(a[:differ[0]] + (None,) + a[differ[0] + 1:])
                    used.update((a, b))
        primes |= current - used
        current = merged

    def covers(cube, term):
        return all(c is None or c == t for c, t in zip(cube, term))

    primes = sorted(primes, key=lambda cube: (sum(c is not None for c in cube), [(-1 if c is None else c) for c in cube]))
    for count in range(1, len(primes) + 1):
        for chosen in _choose(primes, count):
            if all(any(covers(cube, term) for cube in chosen) for term in minterms):
                return list(chosen)
    raise CircuitError("no cover found")


def _choose(items, count, start=0):
    if count == 0:
        yield ()
        return
    for i in range(start, len(items)):
        for rest in _choose(items, count - 1, i + 1):
            yield (items[i],) + rest


def expression(names, sides):
    # a Liberty boolean expression true on the given levels of names and no others; "" is always true
    found = cubes(len(names), sides)
    if found == [tuple(None for _ in names)]:
        return ""
    terms = []
    for cube in found:
        words = [("!" if level == 0 else "") + name for name, level in zip(names, cube) if level is not None]
        terms.append("&".join(words))
    return " | ".join(f"({term})" if len(found) > 1 and "&" in term else term for term in terms)


def sdf_condition(expression):
    # the SDF form of a condition written by expression()
    if not expression:
        return ""
    terms = []
    for term in expression.split(" | "):
        words = []
        for word in term.strip("()").split("&"):
            name = word.lstrip("!")
            words.append(f"{name} == 1'b{0 if word.startswith('!') else 1}")
        terms.append(" && ".join(words))
    if len(terms) == 1:
        return terms[0]
    return " || ".join(f"({term})" if "&&" in term else term for term in terms)
