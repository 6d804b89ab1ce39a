from collections import deque
from heapq import heapify, heappop, heappush

import klayout.db as db
import numpy as np

from gleansize.layout import rules
from gleansize.layout.devices import to_dbu

MET1, MET2 = 0, 1
LAYER_INDEX = {"met1": MET1, "met2": MET2}
LAYER_NAME = ("met1", "met2")
GDS_LAYERS = {"met1": rules.MET1, "met2": rules.MET2, "via1": rules.VIA1}

SPACE = to_dbu(max(rules.MET1_SPACE, rules.MET2_SPACE))
PAD = 320
CUT = to_dbu(rules.VIA1_SIZE)
GRID = to_dbu(rules.GRID)
SMALL_HOLE = 140_000  # m1.7, m2.7: 0.14 um2 in dbu2

FREE, SHARED = -1, -2


class RouteError(Exception):
    pass


class Net:
    def __init__(self, index, name, pins, port):
        self.index = index
        self.name = name
        self.pins = pins
        self.port = port


class Terminal:
    def __init__(self, label, nodes, layer, is_port=False):
        self.label = label
        self.nodes = nodes
        self.layer = layer
        self.is_port = is_port
        self.reached = False


class Router:
    via_cost = 4
    access_cost = 2
    history_cost = 3
    rip_cost = 25
    rip_limit = 40

    def __init__(self, area: db.Box, pitch: int = 480, width: int = 320):
        if pitch % GRID or width % (2 * GRID):
            raise ValueError(f"pitch {pitch} and width {width} must sit on the {GRID} nm grid")
        if pitch - max(width, PAD) < SPACE:
            raise ValueError(f"pitch {pitch} leaves less than {SPACE} between {max(width, PAD)} wide tracks")
        self.area = db.Box(area)
        self.pitch = pitch
        self.width = width
        self.half_wire = width // 2
        self.half_pad = max(width, PAD) // 2
        self.nets = []
        self.by_name = {}
        self.obstacles = []
        self.result = None
        self.port_pieces = {}

        offset = max(pitch // 2 // GRID * GRID, self.half_pad)
        self.nx = max(0, (area.width() - offset - self.half_pad) // pitch + 1)
        self.ny = max(0, (area.height() - offset - self.half_pad) // pitch + 1)
        self.xs = area.left + offset + pitch * np.arange(self.nx, dtype=np.int64)
        self.ys = area.bottom + offset + pitch * np.arange(self.ny, dtype=np.int64)
        self.n = self.nx * self.ny

    def block(self, layer: str, box: db.Box, net: str | None = None):
        self.obstacles.append((LAYER_INDEX[layer], db.Box(box), net))

    def add_net(self, name: str, pins: list[db.Box], port: str | None = None):
        if name in self.by_name:
            raise ValueError(f"net {name} added twice")
        if not pins:
            raise ValueError(f"net {name} has no pins")
        if port not in (None, "top", "bottom", "left", "right"):
            raise ValueError(f"net {name}: unknown port side {port!r}")
        net = Net(len(self.nets), name, [db.Box(p) for p in pins], port)
        self.nets.append(net)
        self.by_name[name] = net
        for pin in net.pins:
            self.obstacles.append((MET1, pin, name))

    # grid helpers

    def node(self, layer, i, j):
        return layer * self.n + j * self.nx + i

    def split(self, u):
        layer = 1 if u >= self.n else 0
        j, i = divmod(u - layer * self.n, self.nx)
        return layer, i, j

    def point(self, u):
        _, i, j = self.split(u)
        return int(self.xs[i]), int(self.ys[j])

    def span(self, coords, low, high, reach, length=0):
        # indices c with c - reach < high and c + length + reach > low
        first = int(np.searchsorted(coords, low - reach - length, side="right"))
        last = int(np.searchsorted(coords, high + reach, side="left"))
        return first, last

    def node_window(self, box, reach):
        i0, i1 = self.span(self.xs, box.left, box.right, reach)
        j0, j1 = self.span(self.ys, box.bottom, box.top, reach)
        return slice(j0, j1), slice(i0, i1)

    def edge_window(self, layer, box, reach):
        # met1 edges run +x from their node, met2 edges +y
        if layer == MET1:
            i0, i1 = self.span(self.xs, box.left, box.right, reach, self.pitch)
            j0, j1 = self.span(self.ys, box.bottom, box.top, reach)
        else:
            i0, i1 = self.span(self.xs, box.left, box.right, reach)
            j0, j1 = self.span(self.ys, box.bottom, box.top, reach, self.pitch)
        return slice(j0, j1), slice(i0, i1)

    # static obstacles

    def owner_index(self, name):
        if name is None:
            return SHARED
        net = self.by_name.get(name)
        if net is not None:
            return net.index
        return self.extra_owners.setdefault(name, len(self.nets) + len(self.extra_owners))

    @staticmethod
    def claim(view, index):
        if index == SHARED:
            view[...] = SHARED
            return
        conflict = (view != FREE) & (view != index)
        view[view == FREE] = index
        view[conflict] = SHARED

    def build_static(self):
        shape = (2, self.ny, self.nx)
        self.extra_owners = {}
        self.node_owner = np.full(shape, FREE, dtype=np.int32)
        self.edge_owner = np.full(shape, FREE, dtype=np.int32)
        self.edge_owner[MET1, :, -1] = SHARED
        self.edge_owner[MET2, -1, :] = SHARED
        self.own_shapes = {}
        node_reach = self.half_pad + SPACE
        edge_reach = self.half_wire + SPACE
        for layer, box, name in self.obstacles:
            index = self.owner_index(name)
            rows, cols = self.node_window(box, node_reach)
            self.claim(self.node_owner[layer, rows, cols], index)
            rows, cols = self.edge_window(layer, box, edge_reach)
            self.claim(self.edge_owner[layer, rows, cols], index)
            if index >= 0:
                self.own_shapes.setdefault((index, layer), []).append(box)

        boxes = {MET1: [], MET2: []}
        for layer, box, name in self.obstacles:
            boxes[layer].append((box.left, box.bottom, box.right, box.top, self.owner_index(name)))
        self.static_boxes = {
            layer: np.array(rows, dtype=np.int64).reshape(-1, 5) for layer, rows in boxes.items()
        }

    def near_miss(self, index):
        # a pad that misses an own shape by less than the spacing leaves a
        # same-net gap that DRC flags, and one that clips a corner of it leaves
        # a neck, so both are blocked like a foreign shape
        nodes = np.zeros((2, self.ny, self.nx), dtype=bool)
        edges = np.zeros((2, self.ny, self.nx), dtype=bool)
        for layer in (MET1, MET2):
            shapes = self.own_shapes.get((index, layer))
            if not shapes:
                continue
            for polygon in db.Region(shapes).each_merged():
                own = db.Region(polygon)
                parts = [t.bbox() for t in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
                node_near, node_touch, edge_near, edge_touch = (
                    np.zeros((self.ny, self.nx), dtype=bool) for _ in range(4))
                for part in parts:
                    node_near[self.node_window(part, self.half_pad + SPACE)] = True
                    node_touch[self.node_window(part, self.half_pad)] = True
                    edge_near[self.edge_window(layer, part, self.half_wire + SPACE)] = True
                    edge_touch[self.edge_window(layer, part, self.half_wire)] = True
                nodes[layer] |= node_near & ~node_touch
                edges[layer] |= edge_near & ~edge_touch

                # skip the neck test on shapes that already break the rules
                if self.rough(own):
                    continue
                for j, i in zip(*np.nonzero(node_touch)):
                    if self.rough(own, self.pad_box(i, j)):
                        nodes[layer, j, i] = True
                for j, i in zip(*np.nonzero(edge_touch)):
                    if self.rough(own, self.edge_box(layer, i, j)):
                        edges[layer, j, i] = True
        return nodes, edges

    @staticmethod
    def rough(own, box=None):
        if box is not None:
            if own.is_box() and not Router.clips_corner(own.bbox(), box):
                return False
            added = db.Region(box)
            if (added - own).is_empty():
                return False
            own = (own + added).merged()
        return not (own.width_check(SPACE).is_empty() and own.space_check(SPACE).is_empty())

    @staticmethod
    def clips_corner(a, b):
        def straddles(low_a, high_a, low_b, high_b):
            return (low_a < low_b < high_a < high_b) or (low_b < low_a < high_b < high_a)
        return (straddles(a.left, a.right, b.left, b.right)
                and straddles(a.bottom, a.top, b.bottom, b.top))

    def pad_box(self, i, j):
        x, y, h = int(self.xs[i]), int(self.ys[j]), self.half_pad
        return db.Box(x - h, y - h, x + h, y + h)

    def edge_box(self, layer, i, j):
        x, y, h = int(self.xs[i]), int(self.ys[j]), self.half_wire
        if layer == MET1:
            return db.Box(x - h, y - h, x + self.pitch + h, y + h)
        return db.Box(x - h, y - h, x + h, y + self.pitch + h)

    # terminals

    def pin_access(self, net, pin, free):
        # prefer pads inside the pin, then pads centred on it, then pads that
        # only overlap it, for narrow pins that fall between two tracks
        tiers = ([], [], [])
        hp = self.half_pad
        for j in range(*self.span(self.ys, pin.bottom, pin.top, hp)):
            y = int(self.ys[j])
            for i in range(*self.span(self.xs, pin.left, pin.right, hp)):
                x = int(self.xs[i])
                u = self.node(MET1, i, j)
                if not free[u]:
                    continue
                if db.Box(x - hp, y - hp, x + hp, y + hp).inside(pin):
                    tiers[0].append(u)
                elif pin.contains(db.Point(x, y)):
                    tiers[1].append(u)
                else:
                    tiers[2].append(u)
        return next((tier for tier in tiers if tier), [])

    def port_access(self, net, free):
        area = self.area
        hw = self.half_wire
        if net.port in ("top", "bottom"):
            layer = MET2
            j = self.ny - 1 if net.port == "top" else 0
            stubs = [(self.node(layer, i, j), int(x), int(self.ys[j])) for i, x in enumerate(self.xs)]
        else:
            layer = MET1
            i = self.nx - 1 if net.port == "right" else 0
            stubs = [(self.node(layer, i, j), int(self.xs[i]), int(y)) for j, y in enumerate(self.ys)]

        boxes = self.static_boxes[layer]
        own = boxes[boxes[:, 4] == net.index]
        foreign = boxes[boxes[:, 4] != net.index]
        nodes = []
        for u, x, y in stubs:
            if not free[u]:
                continue
            stub = self.extend_to_edge(db.Box(x - hw, y - hw, x + hw, y + hw), net.port)
            zone = stub.enlarged(SPACE, SPACE)
            if self.hits(foreign, zone).any():
                continue
            if (self.hits(own, zone) & ~self.hits(own, stub)).any():
                continue
            nodes.append(u)
        return nodes, layer

    @staticmethod
    def hits(boxes, box):
        return ((boxes[:, 0] < box.right) & (boxes[:, 2] > box.left)
                & (boxes[:, 1] < box.top) & (boxes[:, 3] > box.bottom))

    # maze search

    def search(self, sources, targets, layer, free, edge_free, extra):
        n, nx, ny = self.n, self.nx, self.ny
        via = self.via_cost
        goal = set(targets)
        coords = [self.split(t) for t in targets]
        i_low = min(c[1] for c in coords)
        i_high = max(c[1] for c in coords)
        j_low = min(c[2] for c in coords)
        j_high = max(c[2] for c in coords)

        def estimate(u):
            on_met2 = u >= n
            j, i = divmod(u - n if on_met2 else u, nx)
            dx = i_low - i if i < i_low else (i - i_high if i > i_high else 0)
            dy = j_low - j if j < j_low else (j - j_high if j > j_high else 0)
            if layer == MET1:
                turns = via if on_met2 else (2 * via if dy else 0)
            else:
                turns = (2 * via if dx else 0) if on_met2 else via
            return dx + dy + turns

        cost = {}
        parent = {}
        heap = []
        for s in sources:
            if free[s] and s not in cost:
                cost[s] = 0
                parent[s] = -1
                heap.append((estimate(s), 0, s))
        heapify(heap)

        while heap:
            _, spent, u = heappop(heap)
            spent = -spent
            if spent > cost[u]:
                continue
            if u in goal:
                path = []
                while u != -1:
                    path.append(u)
                    u = parent[u]
                return path[::-1]

            if u >= n:
                r = u - n
                j = r // nx
                moves = []
                if j > 0 and edge_free[u - nx]:
                    moves.append((u - nx, 1))
                if j < ny - 1 and edge_free[u]:
                    moves.append((u + nx, 1))
                moves.append((r, via))
            else:
                i = u % nx
                moves = []
                if i > 0 and edge_free[u - 1]:
                    moves.append((u - 1, 1))
                if i < nx - 1 and edge_free[u]:
                    moves.append((u + 1, 1))
                moves.append((u + n, via))

            for v, step in moves:
                if not free[v]:
                    continue
                total = spent + step + extra[v]
                if total < cost.get(v, total + 1):
                    cost[v] = total
                    parent[v] = u
                    heappush(heap, (total + estimate(v), -total, v))
        return None

    # per-net routing

    def masks(self, net):
        index = net.index
        near_nodes, near_edges = self.near_miss(index)
        static_nodes = ((self.node_owner == FREE) | (self.node_owner == index)) & ~near_nodes
        static_edges = ((self.edge_owner == FREE) | (self.edge_owner == index)) & ~near_edges
        return static_nodes, static_edges

    def route_net(self, net, state):
        index = net.index
        static_nodes, static_edges = state["static"][index]
        routed = state["owner"]
        foreign = (routed != FREE) & (routed != index)
        free = (static_nodes & ~foreign).tobytes()
        static_free = static_nodes.tobytes()
        edge_free = static_edges.tobytes()
        access = state["access"]
        penalty = np.where((access != FREE) & (access != index), self.access_cost, 0)
        extra_array = state["history"] + penalty
        extra = extra_array.ravel().tolist()

        terminals = state["terminals"][index]
        for terminal in terminals:
            terminal.reached = False
        tree = list(terminals[0].nodes)
        in_tree = set(tree)
        terminals[0].reached = True
        paths = []
        port_node = None

        while True:
            waiting = [t for t in terminals if not t.reached]
            if not waiting:
                break
            tree_xy = np.array([self.split(u)[1:] for u in tree], dtype=np.int64)
            terminal = min(waiting, key=lambda t: self.gap(tree_xy, t))
            hit = [u for u in terminal.nodes if u in in_tree]
            if hit:
                path = [hit[0]]
            else:
                path = self.search(tree, terminal.nodes, terminal.layer, free, edge_free, extra)
            if path is None:
                soft = (extra_array + np.where(foreign, self.rip_cost, 0)).ravel().tolist()
                detour = self.search(tree, terminal.nodes, terminal.layer, static_free, edge_free, soft)
                self.clear(net, state)
                if detour is None:
                    return terminal, None
                blockers = sorted({int(routed.flat[u]) for u in detour if foreign.flat[u]})
                for u in detour:
                    if foreign.flat[u]:
                        state["history"].flat[u] += self.history_cost
                return terminal, blockers

            paths.append(path)
            for u in path:
                routed.flat[u] = index
                if u not in in_tree:
                    in_tree.add(u)
                    tree.append(u)
            terminal.reached = True
            if terminal.is_port:
                port_node = path[-1]
            else:
                for u in terminal.nodes:
                    if u not in in_tree:
                        in_tree.add(u)
                        tree.append(u)

        state["paths"][index] = paths
        state["port"][index] = port_node
        return None

    def gap(self, tree_xy, terminal):
        coords = np.array([self.split(u)[1:] for u in terminal.nodes], dtype=np.int64)
        i_low, j_low = coords.min(axis=0)
        i_high, j_high = coords.max(axis=0)
        dx = np.maximum(0, np.maximum(i_low - tree_xy[:, 0], tree_xy[:, 0] - i_high))
        dy = np.maximum(0, np.maximum(j_low - tree_xy[:, 1], tree_xy[:, 1] - j_high))
        return int((dx + dy).min())

    def clear(self, net, state):
        routed = state["owner"]
        routed[routed == net.index] = FREE
        state["paths"][net.index] = []
        state["port"][net.index] = None

    def order(self):
        def extent(net):
            box = db.Box()
            for pin in net.pins:
                box += pin
            return box.width() + box.height()
        return sorted(self.nets, key=lambda net: (extent(net), net.name))

    def route(self) -> dict[str, list[tuple[str, db.Box]]]:
        self.build_static()
        state = {
            "owner": np.full((2, self.ny, self.nx), FREE, dtype=np.int32),
            "access": np.full((2, self.ny, self.nx), FREE, dtype=np.int32),
            "history": np.zeros((2, self.ny, self.nx), dtype=np.int64),
            "static": {},
            "terminals": {},
            "paths": {net.index: [] for net in self.nets},
            "port": {net.index: None for net in self.nets},
        }

        # pin and port access
        for net in self.nets:
            static = self.masks(net)
            state["static"][net.index] = static
            free = static[0].tobytes()
            terminals = []
            for number, pin in enumerate(net.pins):
                nodes = self.pin_access(net, pin, free)
                if not nodes:
                    raise RouteError(f"net {net.name}: pin {number} at {pin} has no free track point")
                terminals.append(Terminal(f"pin {number} at {pin}", nodes, MET1))
                for u in nodes:
                    above = u + self.n
                    current = state["access"].flat[above]
                    state["access"].flat[above] = net.index if current in (FREE, net.index) else SHARED
            if net.port:
                nodes, layer = self.port_access(net, free)
                if not nodes:
                    raise RouteError(f"net {net.name}: no free track reaches the {net.port} edge")
                terminals.append(Terminal(f"the {net.port} edge", nodes, layer, is_port=True))
            state["terminals"][net.index] = terminals

        # route with bounded rip-up
        pending = deque(self.order())
        rips = 0
        while pending:
            net = pending.popleft()
            failure = self.route_net(net, state)
            if failure is None:
                continue
            terminal, blockers = failure
            if not blockers:
                raise RouteError(f"net {net.name}: {terminal.label} cannot be reached")
            rips += 1
            if rips > self.rip_limit:
                raise RouteError(f"net {net.name}: {terminal.label} still blocked after {self.rip_limit} rip-ups")
            for index in blockers:
                victim = self.nets[index]
                self.clear(victim, state)
                if victim not in pending:
                    pending.append(victim)
            pending.appendleft(net)

        self.rips = rips
        self.result = {}
        self.port_pieces = {}
        for net in self.nets:
            self.result[net.name] = self.shapes(net, state)
        return self.result

    # geometry out

    def shapes(self, net, state):
        paths = state["paths"][net.index]
        nodes = set()
        runs = set()
        vias = set()
        for path in paths:
            nodes.update(path)
            for u, v in zip(path, path[1:]):
                if abs(u - v) == self.n:
                    vias.add(min(u, v))
                else:
                    runs.add(min(u, v))

        port_node = state["port"][net.index]
        hw, hp, hc = self.half_wire, self.half_pad, CUT // 2
        out = []
        for layer, stride in ((MET1, 1), (MET2, self.nx)):
            base = layer * self.n
            if layer == MET1:
                members = sorted(u for u in nodes if u < self.n)
            else:
                members = sorted((u for u in nodes if u >= self.n), key=lambda u: ((u - base) % self.nx, u))
            seen = set()
            for u in members:
                if u in seen:
                    continue
                run = [u]
                while run[-1] in runs:
                    run.append(run[-1] + stride)
                seen.update(run)
                (x0, y0), (x1, y1) = self.point(run[0]), self.point(run[-1])
                box = db.Box(x0 - hw, y0 - hw, x1 + hw, y1 + hw)
                if port_node in run:
                    box = self.extend_to_edge(box, net.port)
                    self.port_pieces[net.name] = (LAYER_NAME[layer], box)
                out.append((LAYER_NAME[layer], box))

        for u in sorted(vias):
            x, y = self.point(u)
            if hp > hw:
                out.append(("met1", db.Box(x - hp, y - hp, x + hp, y + hp)))
                out.append(("met2", db.Box(x - hp, y - hp, x + hp, y + hp)))
            out.append(("via1", db.Box(x - hc, y - hc, x + hc, y + hc)))
        return out + self.hole_fill(net, out)

    def hole_fill(self, net, out):
        # two branches that both run across the same pin pair can close a loop
        # whose hole breaks m1.7/m2.7, so small holes get filled with net metal
        fill = []
        for layer in (MET1, MET2):
            name = LAYER_NAME[layer]
            wires = [box for kind, box in out if kind == name]
            if not wires:
                continue
            metal = db.Region(wires + self.own_shapes.get((net.index, layer), []))
            holes = metal.merged().holes().with_area(0, SMALL_HOLE, False)
            for hole in holes.decompose_trapezoids_to_region().each():
                fill.append((name, hole.bbox()))
        return fill

    def extend_to_edge(self, box, side):
        area = self.area
        if side == "top":
            return db.Box(box.left, box.bottom, box.right, area.top)
        if side == "bottom":
            return db.Box(box.left, area.bottom, box.right, box.top)
        if side == "left":
            return db.Box(area.left, box.bottom, box.right, box.top)
        return db.Box(box.left, box.bottom, area.right, box.top)

    def ports(self) -> dict[str, tuple[str, db.Box]]:
        if self.result is None:
            raise RuntimeError("ports() needs route() first")
        return dict(self.port_pieces)

    def draw(self, layout: db.Layout, cell: db.Cell, shapes=None):
        if shapes is None:
            shapes = self.result if self.result is not None else self.route()
        if isinstance(shapes, list):
            shapes = {None: shapes}
        layers = {name: layout.layer(*pair) for name, pair in GDS_LAYERS.items()}
        exact = abs(layout.dbu - rules.DBU) < 1e-9
        for name in shapes:
            for layer, box in shapes[name]:
                cell.shapes(layers[layer]).insert(box if exact else box.to_dtype(rules.DBU))
