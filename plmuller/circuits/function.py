import re
from collections import deque
from dataclasses import dataclass
from itertools import product

from .model import CircuitError

LEVELS = {"L": 0, "H": 1}
EDGES = ("rise", "fall")
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|\S)")
OPERATORS = ("!", "&", "|", "(", ")")


class Expression:
    # a Liberty boolean expression of names, !, &, | and parentheses; anything else is refused
    def __init__(self, text, names, where="the expression"):
        self.text = text
        self.names = tuple(names)
        if not isinstance(text, str) or not text.strip():
            raise CircuitError(f"{where} is empty")
        tokens = [match.group(1) for match in TOKEN.finditer(text)]
        shown = f"{where} '{text}'"
        for token in tokens:
            if token not in OPERATORS and not re.fullmatch(r"[A-Za-z_]\w*", token):
                raise CircuitError(f"{shown} holds {token!r}, which is not a name, !, &, | or a parenthesis")
        position = 0

        def peek():
            return tokens[position] if position < len(tokens) else None

        def take():
            nonlocal position
            if position == len(tokens):
                raise CircuitError(f"{shown} ends early")
            position += 1
            return tokens[position - 1]

        def either():
            tree = both()
            while peek() == "|":
                take()
                tree = ("|", tree, both())
            return tree

        def both():
            tree = single()
            while peek() == "&":
                take()
                tree = ("&", tree, single())
            return tree

        def single():
            token = take()
            if token == "!":
                return ("!", single())
            if token == "(":
                tree = either()
                if peek() != ")":
                    raise CircuitError(f"{shown} leaves a parenthesis open")
                take()
                return tree
            if token in OPERATORS:
                raise CircuitError(f"{shown} has {token!r} where a name is due")
            if token not in self.names:
                raise CircuitError(f"{shown} holds {token!r}, not one of {', '.join(self.names)}")
            return ("name", token)

        self.tree = either()
        if position != len(tokens):
            raise CircuitError(f"{shown} cannot be read past {tokens[position]!r}")

    def value(self, levels):
        # 0 or 1, or None where an unknown level (None) decides it, as Verilog's operators give
        def walk(tree):
            if tree[0] == "name":
                return levels[tree[1]]
            if tree[0] == "!":
                found = walk(tree[1])
                return None if found is None else 1 - found
            first, second = walk(tree[1]), walk(tree[2])
            settled = 0 if tree[0] == "&" else 1
            if settled in (first, second):
                return settled
            return None if None in (first, second) else 1 - settled
        return walk(self.tree)

    def verilog(self, wires):
        # the expression in Verilog's operators, each name through wires where it is there
        def walk(tree, outer):
            if tree[0] == "name":
                return wires.get(tree[1], tree[1])
            if tree[0] == "!":
                return "~" + walk(tree[1], "!")
            text = f" {tree[0]} ".join((walk(tree[1], tree[0]), walk(tree[2], tree[0])))
            return text if outer in (None, tree[0]) else f"({text})"
        return walk(self.tree, None)


@dataclass(frozen=True)
class Arc:
    # an input edge that moves one output: output is the output's edge, output_pin the output
    pin: str
    edge: str
    output: str
    kind: str
    sides: tuple
    output_pin: str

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
    # stored level before and after; moved gives the levels after it
    vector: tuple
    pin: int
    before: int
    after: int

    @property
    def moved(self):
        return flipped(self.vector, self.pin)


def flipped(vector, i):
    # the levels with input i moved to the other level
    return tuple(1 - level if j == i else level for j, level in enumerate(vector))


def edge_of(before, after):
    return "rise" if after > before else "fall"


class Function:
    # a statetable over the inputs and one stored node, and the outputs' functions of the inputs
    # and the node; without functions, one output Q follows the node
    def __init__(self, inputs, rows, name="cell", resets=(), node="IQ", functions=None, outputs=None):
        self.name = name
        self.inputs = tuple(inputs)
        self.resets = tuple(resets)
        for pin in self.resets:
            if pin not in self.inputs:
                raise CircuitError(f"{name}: reset pin {pin} is not an input")
        self.node = node
        functions = {"Q": node} if functions is None else dict(functions)
        self.outputs = tuple(functions) if outputs is None else tuple(outputs)
        if not self.outputs:
            raise CircuitError(f"{name}: no output")
        self.functions = {}
        for output in self.outputs:
            if output in self.inputs or output == node:
                raise CircuitError(f"{name}: output {output} is also an input or the node")
            if output not in functions:
                raise CircuitError(f"{name}: output {output} has no function")
            self.functions[output] = Expression(functions[output], self.inputs + (node,),
                                                f"{name}: the function of {output}")
        extra = [output for output in functions if output not in self.outputs]
        if extra:
            raise CircuitError(f"{name}: {' '.join(extra)} has a function but is not an output")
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

    def level(self, output, vector, state):
        # an output's level at input levels and a stored level, either of which may be None
        levels = dict(zip(self.inputs, vector))
        levels[self.node] = state
        return self.functions[output].value(levels)

    def levels(self, vector, state):
        return tuple(self.level(output, vector, state) for output in self.outputs)

    def moves(self, event):
        # (output, edge) for each output that the event moves
        moved = event.moved
        found = []
        for output in self.outputs:
            before, after = self.level(output, event.vector, event.before), self.level(output, moved, event.after)
            if before != after:
                found.append((output, edge_of(before, after)))
        return found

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
                moved = flipped(vector, i)
                after = (moved, self.next(moved, state))
                if after not in seen:
                    seen.add(after)
                    queue.append(after)
        return sorted(seen)

    def event(self, vector, i, state):
        return Event(tuple(vector), i, state, self.next(flipped(vector, i), state))

    def events(self):
        return [self.event(vector, i, state) for vector, state in self.settled() for i in range(len(self.inputs))]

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
                moved = flipped(here[0], i)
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

    def kind(self, pin, level, output):
        # a reset pin at its active level sets the output alone, whatever the other inputs and
        # state: clear where it sets it low, preset where high. a data input whose level does the
        # same (c2asym_1's B) stays combinational
        if pin not in self.resets:
            return "combinational"
        i = self.inputs.index(pin)
        found = set()
        for vector in product((0, 1), repeat=len(self.inputs)):
            if vector[i] == level:
                found |= {self.level(output, vector, self.next(vector, state)) for state in (0, 1)}
        if len(found) != 1:
            return "combinational"
        return "clear" if found.pop() == 0 else "preset"

    def arcs(self):
        # (pin, edge, output, output edge, kind) -> side states, each the other inputs' levels
        groups = {}
        for event in self.events():
            pin = self.inputs[event.pin]
            level = 1 - event.vector[event.pin]
            edge = edge_of(event.vector[event.pin], level)
            side = event.vector[:event.pin] + event.vector[event.pin + 1:]
            for output, moved in self.moves(event):
                kind = self.kind(pin, level, output)
                groups.setdefault((pin, edge, self.outputs.index(output), moved, kind), set()).add(side)
        return [Arc(pin, edge, moved, kind, tuple(sorted(sides)), self.outputs[k])
                for (pin, edge, k, moved, kind), sides in sorted(groups.items(), key=order(self.inputs))]

    def start(self, arc, side):
        # the settled state just before an arc's edge in one side state: the stored level is the
        # one from which the edge moves the arc's output (mutex_1's R1 fall with R2 high moves G1
        # only where IW is high); where the outputs tell two levels apart, both would be due, which
        # a side state of input levels cannot hold, so that fails
        i = self.inputs.index(arc.pin)
        level = 0 if arc.edge == "rise" else 1
        vector = side[:i] + (level,) + side[i:]
        found = [state for settled, state in self.settled()
                 if settled == vector and (arc.output_pin, arc.output) in self.moves(self.event(vector, i, state))]
        # stored levels that no output tells apart (mutex_1's IW with both requests low) are one
        # state to a Liberty condition, so the lower is taken
        if len({self.levels(vector, state) for state in found}) == 1:
            found = found[:1]
        if len(found) != 1:
            shown = " ".join(f"{name}={v}" for name, v in zip(self.inputs, vector))
            raise CircuitError(f"{self.name}: {arc.pin} {arc.edge} moves {arc.output_pin} to {arc.output} from "
                               f"{shown} with {self.node} at {'both' if found else 'neither'} of its levels, not one")
        return vector, found[0]

    def lones(self):
        # input edges that move no output, with the other inputs and the stored level
        groups = {}
        for event in self.events():
            if self.moves(event):
                continue
            pin = self.inputs[event.pin]
            edge = edge_of(event.vector[event.pin], 1 - event.vector[event.pin])
            side = event.vector[:event.pin] + event.vector[event.pin + 1:] + (event.before,)
            groups.setdefault((pin, edge), set()).add(side)
        return [Lone(pin, edge, tuple(sorted(sides)))
                for (pin, edge), sides in sorted(groups.items(), key=order(self.inputs))]

    def others(self, pin):
        return tuple(name for name in self.inputs if name != pin)

    def groups(self, arc):
        # the Liberty timing groups that hold the arc, each (when, side states). The side states of
        # a pin and output are classed by the edges that they let through, one condition a class,
        # clear and preset arcs too, because OpenSTA takes an unconditional group beside conditional
        # ones as their default and drops it once one of the conditions is known true
        pair = [other for other in self.arcs() if (other.pin, other.output_pin) == (arc.pin, arc.output_pin)]
        classes = {}
        for side in sorted({side for other in pair for side in other.sides}):
            edges = frozenset((other.edge, other.output, other.kind) for other in pair if side in other.sides)
            classes.setdefault(edges, []).append(side)
        return [(expression(self.others(arc.pin), sides), tuple(sides))
                for edges, sides in classes.items() if (arc.edge, arc.output, arc.kind) in edges]

    def state_of(self, lone, side):
        # a Liberty condition naming one side state of a lone edge by the other inputs and the
        # outputs, since a condition can name pins only
        vector, state = self.lone_start(lone, side)
        return self.condition(vector, state, skip=lone.pin)

    def condition(self, vector, state, skip=None):
        # the input levels, less skip, and the output levels of a settled state
        names = [name for name in self.inputs if name != skip] + list(self.outputs)
        levels = [level for name, level in zip(self.inputs, vector) if name != skip]
        levels += self.levels(vector, state)
        return "&".join(("!" if level == 0 else "") + name for name, level in zip(names, levels))

    def lone_start(self, lone, side):
        i = self.inputs.index(lone.pin)
        level = 0 if lone.edge == "rise" else 1
        levels = side[:-1]
        return levels[:i] + (level,) + levels[i:], side[-1]


def function_of(cell):
    return Function(cell.inputs, cell.table, cell.name, cell.resets, cell.node, cell.functions, cell.outputs)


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
