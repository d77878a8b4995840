"""A first routing to start CP-SAT from: shortest-path Steiner trees per net,
negotiated PathFinder-style (a net pays for resources other nets hold or crowd,
and contested resources grow dearer every round).

It sees the same resources, costs and conflict pairs as the CP-SAT model, keeps
off what fixed geometry denies a net, counts a net's own cut-spacing and notch
faults as clashes and gives a pad a stub wire for its minimum area; but a tree is
still only a hint: route.legalize decides what is drawn, in CP-SAT.
"""
from __future__ import annotations

import heapq
import math
from collections import defaultdict

ROUNDS = 80
GROWTH = 2          # how fast sharing grows dear, round by round
SHARE = 10          # cost of a shared or crowded resource, per round of history


def negotiate(grid, conflicts, terminals, windows, net_layers, allowed) -> dict[str, set[int]]:
    """net -> resource ids of its tree (the best found, conflicts or not)."""
    partners = _partners(conflicts)
    fixed = defaultdict(set)        # net -> its fixed nodes, always its own
    for r in grid.res:
        if r.kind == "node" and r.fixed is not None:
            fixed[r.fixed].add(r.id)
    usable = _usable(grid, conflicts, terminals, windows, net_layers, allowed)
    links = _links(grid)
    order = sorted(terminals, key=lambda n: (-len(terminals[n]), n))
    history: dict[int, int] = defaultdict(int)
    trees: dict[str, set[int]] = {}
    best, best_clashes = {}, None
    present = 1
    for _ in range(ROUNDS):
        for net in order:
            trees.pop(net, None)
            crowd = _crowding(grid, trees, partners)
            price = lambda rid: grid.res[rid].cost + SHARE * (history[rid] + present * crowd.get(rid, 0))
            trees[net] = _steiner(grid, links, terminals[net], usable[net], price)
        clashes = _clashes(grid, trees, partners) | _own_clashes(grid, conflicts, trees, fixed)
        if best_clashes is None or len(clashes) < best_clashes:
            best, best_clashes = {n: set(t) for n, t in trees.items()}, len(clashes)
        if not clashes:
            break
        for rid in clashes:
            history[rid] += 1
        present *= GROWTH
    return best


def _usable(grid, conflicts, terminals, windows, net_layers, allowed) -> dict[str, set[int]]:
    """net -> the resources it may use at all: those the model allows it, less those fixed
    geometry keeps from other nets (too near) or from every net (a cut too near)."""
    forbid = set(conflicts.forbid)
    near_fixed: dict[int, set[str]] = defaultdict(set)
    no_one: set[int] = set()
    for a, b in conflicts.short + [(a, b) for a, b, _ in conflicts.bridge] + conflicts.forbid:
        for x, y in ((a, b), (b, a)):
            if grid.res[x].fixed is not None and grid.res[y].fixed is None:
                near_fixed[y].add(grid.res[x].fixed)
                if (a, b) in forbid:
                    no_one.add(y)
    for rid, net, _ in conflicts.fixed_bridge:
        near_fixed[rid].add(net)
    return {net: {r.id for r in grid.res
                  if allowed(grid, conflicts, r, net, windows[net], (net_layers or {}).get(net))
                  and r.id not in no_one and not near_fixed.get(r.id, set()) - {net}}
            for net in terminals}


def _partners(c) -> dict[int, set[int]]:
    out: dict[int, set[int]] = defaultdict(set)
    for a, b in c.short + c.forbid + [(a, b) for a, b, _ in c.bridge]:
        out[a].add(b)
        out[b].add(a)
    return out


def _links(grid) -> dict[int, list[tuple[int, int]]]:
    """node -> (neighbour node, edge or via id)."""
    out: dict[int, list[tuple[int, int]]] = defaultdict(list)
    for r in grid.res:
        if r.kind != "node":
            a, b = r.nodes
            out[a].append((b, r.id))
            out[b].append((a, r.id))
    return out


def _owners(grid, trees) -> dict[int, set[str]]:
    owner: dict[int, set[str]] = defaultdict(set)
    for net, rids in trees.items():
        for rid in rids:
            owner[rid].add(net)
    return owner


def _crowding(grid, trees, partners) -> dict[int, int]:
    """How many other-net resources each resource would share or crowd."""
    owner = _owners(grid, trees)
    crowd: dict[int, int] = defaultdict(int)
    for rid, nets in owner.items():
        if grid.res[rid].fixed is None:
            crowd[rid] += len(nets)
        for b in partners.get(rid, ()):
            crowd[b] += len(nets)
    return crowd


def _clashes(grid, trees, partners) -> set[int]:
    owner = _owners(grid, trees)
    bad = {rid for rid, nets in owner.items() if len(nets) > 1}
    for rid, nets in owner.items():
        for b in partners.get(rid, ()):
            if owner.get(b) and owner[b] != nets:
                bad |= {rid, b}
    return bad


def _own_clashes(grid, c, trees, fixed) -> set[int]:
    """Resources a tree uses against the rules that bind one net too: two cuts too close
    (forbid), two shapes closer than the spacing with no wire filling the gap between them
    (bridge, fixed_bridge)."""
    bad: set[int] = set()
    used = {}
    for net, rids in trees.items():
        used[net] = set(rids) | {n for rid in rids for n in grid.res[rid].nodes} | fixed.get(net, set())
    owner: dict[int, set[str]] = defaultdict(set)
    for net, rids in used.items():
        for rid in rids:
            owner[rid].add(net)
    for a, b in c.forbid:
        if owner.get(a) and owner.get(b):
            bad |= {a, b}
    for a, b, bridges in c.bridge:
        for net in owner.get(a, set()) & owner.get(b, set()):
            if not used[net] & set(bridges):
                bad |= {a, b}
    for rid, net, bridges in c.fixed_bridge:
        if net in owner.get(rid, ()) and not used[net] & set(bridges):
            bad.add(rid)
    return {rid for rid in bad if grid.res[rid].fixed is None}


def _steiner(grid, links, terms, usable, price) -> set[int]:
    """Grow a tree from the first terminal to the nearest unreached one, repeatedly."""
    tree_nodes = {n for n in terms[0].nodes if n in usable}
    tree: set[int] = set(tree_nodes)
    for term in terms[1:]:
        goal = {n for n in term.nodes if n in usable}
        if goal & tree_nodes:
            continue
        path = _dijkstra(links, tree_nodes, goal, usable, price)
        tree |= path
        tree_nodes |= {r for r in path if grid.res[r].kind == "node"} | goal
    tree = {r for r in tree if grid.res[r].fixed is None}
    return tree | _stubs(grid, links, tree, usable, price)


def _stubs(grid, links, tree, usable, price) -> set[int]:
    """The cheapest wire (and its far node) from each pad the tree leaves without one: a
    Metal pad reached only by a via, or a wire too short for its layer's minimum area."""
    out: set[int] = set()
    for rid in sorted(tree):
        r = grid.res[rid]
        if r.kind == "node" and r.layer != "GatPoly":
            if any(grid.res[e].kind == "edge" and e in tree for _, e in links.get(rid, ())):
                continue
            ends = [rid]
        elif r.kind == "edge" and grid.too_small_alone(r):
            if any(grid.res[n].fixed is not None for n in r.nodes):
                continue
            if any(e in tree and e != rid for n in r.nodes for _, e in links.get(n, ())):
                continue
            ends = list(r.nodes)
        else:
            continue
        options = [(price(e) + price(o), e, o) for n in ends for o, e in links.get(n, ())
                   if grid.res[e].kind == "edge" and e != rid and e in usable and o in usable]
        if options:
            _, e, o = min(options)
            out |= {e} | ({o} if grid.res[o].fixed is None else set())
    return out


def _dijkstra(links, sources, goal, usable, price) -> set[int]:
    dist = {s: 0 for s in sources}
    back: dict[int, tuple[int, int]] = {}
    heap = [(0, s) for s in sorted(sources)]
    heapq.heapify(heap)
    while heap:
        d, node = heapq.heappop(heap)
        if d > dist.get(node, math.inf):
            continue
        if node in goal:
            path = {node}
            while node in back:
                node, via = back[node]
                path |= {node, via}
            return path
        for other, via in links.get(node, ()):
            if other not in usable or via not in usable:
                continue
            nd = d + price(via) + price(other)
            if nd < dist.get(other, math.inf):
                dist[other] = nd
                back[other] = (node, via)
                heapq.heappush(heap, (nd, other))
    return set()
