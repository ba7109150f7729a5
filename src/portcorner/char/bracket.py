"""Where a check's bisection starts: a bracket predicted from the points already found.

A check deck searches one table under one vector at many points (every grid position
at every (V, T) node).  The vectors of a table that make the same Q edge differ little
and alike from point to point (hd sdfrtp_1, tt, the 108 points of the flop sample: the
median error of the guess below 0.7 ps, the 90th percentile at most 2.9 ps, over D
setup, D hold, removal and the high clock pulse), while a table's value moves far
between the sample's sparse nodes (a guess from the neighbouring node and position
missed by a median 14-74 ps, whatever the form tried: additive, scaled by the relaxed
delay, affine).  So a table's vectors run in two rounds:

- a lead per Q edge (the first vector that makes it) searched on its own;
- every other vector centred on its lead's value at the same point, shifted by the
  difference the two showed at the point found just before:
  `lead[k] + v[j] - lead[j]` (the deck's first point: `lead[k]`).

A lead's points run in an order that walks the nodes and, at each node, the grid's
positions, each step to a neighbour: the (V, T) nodes by supply, the temperatures back
and forth (a snake), the positions likewise.  Each point's bracket is centred on a guess
made from values already found in the same deck:

- the deck's first point: no guess, the whole range (`constraint.case`'s lo..hi);
- at the first node: the neighbouring positions' values, through a parallelogram
  (a + b - c over the grid's corners) where three are found, else the nearest one (a
  straight line through two missed by up to 170 ps on hd setup: the grid's transitions
  are far apart and the values bend);
- at a later node, its first position: the previous node's value there, scaled by the
  ratio of the two nodes' relaxed clock-to-Q (the race scales with the flop's delay);
  where no relaxed delay is measured (removal), the previous node's value;
- at a later node, every other position: v(node-1, p) + v(node, q) - v(node-1, q), q the
  position just found at this node.

The half-width is a fraction of the guess with a floor (`Guess.width`, `Guess.floor`),
tighter the closer the guess's sources.  The deck simulates both ends; an end that
does not hold moves out by twice the last step, a fixed count of times, to the range's
end at most (`constraint.body`).
"""
from __future__ import annotations

from dataclasses import dataclass

#: Half-widths (fraction of |guess|, floor in s) by how the guess was made.  A lead's
#: guesses miss by a median 14-74 ps, so its bracket starts wide (replayed on the hd
#: lead decks of D setup, D hold and removal: 8.9-9.6 transients a point against
#: 9.6-10.2 with a 2 ps floor); a follower's miss by under a ps, so its bracket starts
#: at the resolution's width, where both ends holding ends the search with no bisection
#: (replayed on hd's D setup rise follower, 108 points: 321 transients against 374 at
#: twice that width; values within 1.5 ps, the mean 0.08 ps higher).
PARALLELOGRAM = (0.05, 8e-12)
SCALED = (0.1, 16e-12)
NEAREST = (0.15, 10e-12)
FOLLOWER_FIRST = (0.01, 4e-12)
FOLLOWER = (0.0, 0.5e-12)


@dataclass(frozen=True)
class Guess:
    """Point `k`'s bracket centre: `const` plus the sum of weight * value[j] over
    `terms`, times relaxed[k] / relaxed[`rescale`] where `rescale` is set; neither: the
    whole range.
    `relaxed_from`: the point whose relaxed run this one reuses (same node, same related
    transition), None: its own."""

    k: int
    terms: tuple[tuple[float, int], ...] = ()
    const: float | None = None  # s
    rescale: int | None = None
    width: float = 0.0
    floor: float = 0.0
    relaxed_from: int | None = None

    @property
    def full(self) -> bool:
        return not self.terms and self.const is None


def _snake(keys: list, outer, inner) -> list:
    """keys ordered by outer ascending, inner ascending then descending in turn."""
    out = []
    for n, o in enumerate(sorted({outer(k) for k in keys})):
        row = sorted((k for k in keys if outer(k) == o), key=inner, reverse=bool(n % 2))
        out += row
    return out


def plan(points, shares_relaxed: bool, has_relaxed: bool, lead=None) -> list[Guess]:
    """The search order of `points` (CheckPoints with i1/i2 grid positions) and each
    one's guess.  `shares_relaxed`: points at one node with one related transition reuse
    one relaxed run (setup, hold, recovery: the far-safe run does not see the constrained
    ramp); `has_relaxed`: the case measures a relaxed delay (all but removal); `lead`:
    the lead vector's value at every point (s), for a follower."""
    nodes = _snake(sorted({(p.vdd, p.temperature) for p in points}), lambda n: n[0], lambda n: n[1])
    by_node = {n: [k for k, p in enumerate(points) if (p.vdd, p.temperature) == n] for n in nodes}

    def pos(k):
        p = points[k]
        return (p.i1, p.i2) if p.i1 >= 0 else (k, 0)

    out: list[Guess] = []
    value_at: dict[tuple, dict[tuple, int]] = {}  # node -> position -> point index
    previous = None
    for count, n in enumerate(nodes):
        ks = _snake(by_node[n], lambda k: pos(k)[0], lambda k: pos(k)[1])
        if count % 2:
            ks.reverse()  # start where the previous node ended: one node step
        mine: dict[tuple, int] = {}
        relaxed_of: dict[float, int] = {}
        last = None
        for k in ks:
            p, here = points[k], pos(k)
            shared = relaxed_of.get(p.related) if shares_relaxed else None
            if has_relaxed and shared is None:
                relaxed_of[p.related] = k
            g = Guess(k, relaxed_from=shared if has_relaxed else None)
            if lead is not None:
                g = (Guess(k, (), float(lead[k]), None, *FOLLOWER_FIRST, g.relaxed_from)
                     if not out else
                     Guess(k, ((1.0, out[-1].k),), float(lead[k]) - float(lead[out[-1].k]), None,
                           *FOLLOWER, g.relaxed_from))
                out.append(g)
                mine[here] = k
                last = k
                continue
            before = value_at.get(previous, {}) if previous is not None else {}
            if before and here in before and last is not None and pos(last) in before:
                j = pos(last)
                g = _with(g, ((1.0, before[here]), (1.0, last), (-1.0, before[j])), None, PARALLELOGRAM)
            elif before and here in before:
                g = _with(g, ((1.0, before[here]),), before[here] if has_relaxed else None,
                          SCALED if has_relaxed else NEAREST)
            elif mine:
                g = _within(g, here, mine, points, pos)
            out.append(g)
            mine[here] = k
            last = k
        value_at[n] = mine
        previous = n
    return out


def _with(g: Guess, terms, rescale, half) -> Guess:
    return Guess(g.k, tuple(terms), None, rescale, half[0], half[1], g.relaxed_from)


def _within(g: Guess, here, mine: dict, points, pos) -> Guess:
    """A guess from positions already found at the same node."""
    a, b = here
    for da in (-1, 1):
        for db in (-1, 1):
            c1, c2, c3 = (a, b + db), (a + da, b), (a + da, b + db)
            if c1 in mine and c2 in mine and c3 in mine:
                return _with(g, ((1.0, mine[c1]), (1.0, mine[c2]), (-1.0, mine[c3])), None, PARALLELOGRAM)
    near = min(mine, key=lambda q: (abs(q[0] - a) + abs(q[1] - b), q))
    return _with(g, ((1.0, mine[near]),), None, NEAREST)

