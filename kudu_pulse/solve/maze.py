"""A first routing to start CP-SAT from: shortest-path Steiner trees per net,
negotiated PathFinder-style (a net pays for resources other nets hold or crowd,
and contested resources grow dearer every round).

It sees the same resources, costs and conflict pairs as the CP-SAT model but not
its finer constraints (notch bridges, minimum areas), so its answer is only a
hint: route.legalize decides what is drawn, net by net in CP-SAT.
"""
from __future__ import annotations

import heapq
from collections import defaultdict

ROUNDS = 80


def negotiate(grid, conflicts, terminals, windows, net_layers, allowed) -> dict[str, set[int]]:
    """net -> resource ids of its tree (the best found, conflicts or not)."""
    partners = _partners(conflicts)
    usable = {net: {r.id for r in grid.res
                    if allowed(grid, conflicts, r, net, windows[net], (net_layers or {}).get(net))}
              for net in terminals}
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
            price = lambda rid: grid.res[rid].cost + 10 * (history[rid] + present * crowd.get(rid, 0))
            trees[net] = _steiner(grid, links, terminals[net], usable[net], price)
        clashes = _clashes(grid, trees, partners)
        if best_clashes is None or len(clashes) < best_clashes:
            best, best_clashes = {n: set(t) for n, t in trees.items()}, len(clashes)
        if not clashes:
            break
        for rid in clashes:
            history[rid] += 1
        present *= 2
    return best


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
    return {r for r in tree if grid.res[r].fixed is None}


def _dijkstra(links, sources, goal, usable, price) -> set[int]:
    dist = {s: 0 for s in sources}
    back: dict[int, tuple[int, int]] = {}
    heap = [(0, s) for s in sorted(sources)]
    heapq.heapify(heap)
    while heap:
        d, node = heapq.heappop(heap)
        if d > dist.get(node, 1 << 60):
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
            if nd < dist.get(other, 1 << 60):
                dist[other] = nd
                back[other] = (node, via)
                heapq.heappush(heap, (nd, other))
    return set()
