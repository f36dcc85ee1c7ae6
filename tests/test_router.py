import klayout.db as db
import pytest

from dielectric_sizer.layout.router import Router, RoutingError, safe_pitch
from dielectric_sizer.layout.rules import GRID, LAYERS, rule

SPACE = {"li1": rule("li.3"), "met1": rule("m1.2"), "met2": rule("m2.2")}
AREA = db.Box(0, 0, 8000, 8000)


def make(pins, obstacles=(), area=AREA):
    router = Router(area)
    for layer, box, net in obstacles:
        router.block(layer, db.Box(*box), net)
    for net, layer, box in pins:
        router.pin(net, layer, db.Box(*box))
    return router


def regions(routes, pins, obstacles=()):
    found = {}
    for net, layer, box in pins:
        found.setdefault((net, layer), db.Region()).insert(db.Box(*box))
    for layer, box, net in obstacles:
        if net is not None:
            found.setdefault((net, layer), db.Region()).insert(db.Box(*box))
    for layer, items in routes.shapes.items():
        for net, box in items:
            found.setdefault((net, layer), db.Region()).insert(box)
    return found


def pieces(routes, pins, net):
    found = regions(routes, pins)
    polygons = []
    for layer in ("li1", "met1", "met2"):
        for polygon in found.get((net, layer), db.Region()).merged().each():
            polygons.append((layer, db.Region(polygon)))
    parent = list(range(len(polygons)))

    def root(k):
        while parent[k] != k:
            k = parent[k]
        return k

    for cut, below, above in (("mcon", "li1", "met1"), ("via", "met1", "met2")):
        for polygon in found.get((net, cut), db.Region()).each():
            cut_region = db.Region(polygon)
            landed = [k for k, (layer, region) in enumerate(polygons)
                      if layer in (below, above) and not (region & cut_region).is_empty()]
            assert {polygons[k][0] for k in landed} == {below, above}
            for k in landed:
                parent[root(k)] = root(landed[0])

    return len({root(k) for k in range(len(polygons))})


def assert_apart(routes, pins, obstacles=()):
    found = regions(routes, pins, obstacles)
    for layer, space in SPACE.items():
        nets = sorted(net for net, found_layer in found if found_layer == layer)
        for a, net in enumerate(nets):
            for other in nets[a + 1:]:
                first = found[(net, layer)].merged()
                second = found[(other, layer)].merged()
                assert (first & second).is_empty(), (layer, net, other)
                assert first.separation_check(second, space).is_empty(), (layer, net, other)


# connection

def test_two_pins_connect():
    pins = [("a", "met1", (1000, 1000, 1400, 1400)), ("a", "met2", (5000, 5000, 5400, 5400))]
    routes = make(pins).route()
    assert pieces(routes, pins, "a") == 1
    assert routes.length("a") > 0


def test_three_pins_on_three_layers_connect():
    pins = [("a", "li1", (1000, 1000, 1240, 1400)), ("a", "met1", (6000, 1000, 6400, 1400)),
            ("a", "met2", (3000, 6000, 3400, 6400))]
    routes = make(pins).route()
    assert pieces(routes, pins, "a") == 1
    assert routes.shapes["mcon"] and routes.shapes["via"]


def test_off_grid_pin_is_reached_by_stub():
    pins = [("a", "li1", (2600, 2650, 2840, 2890)), ("a", "met1", (6000, 6000, 6400, 6400))]
    router = make(pins)
    routes = router.route()
    assert pieces(routes, pins, "a") == 1
    centres = set(router.xs)
    li = [box for net, box in routes.shapes["li1"] if net == "a"]
    assert any(box.center().x not in centres for box in li)


def test_off_grid_pin_keeps_spacing_to_neighbour():
    pins = [("a", "li1", (2600, 2650, 2840, 2890)), ("a", "met1", (6000, 6000, 6400, 6400))]
    obstacles = [("li1", (2100, 2300, 2270, 3300), "d"), ("li1", (2600, 3060, 3300, 3230), "e")]
    routes = make(pins, obstacles).route()
    assert pieces(routes, pins, "a") == 1
    assert_apart(routes, pins, obstacles)


def li_of(routes, pins, net):
    found = regions(routes, pins)
    return found[(net, "li1")].merged(), [box for item, box in routes.shapes["li1"] if item == net]


def test_pad_on_small_li_pin_is_grown_to_minimum_area():
    pins = [("a", "li1", (995, 995, 1165, 1195)), ("a", "met1", (6000, 6000, 6400, 6400))]
    routes = make(pins).route()
    assert pieces(routes, pins, "a") == 1
    merged, pads = li_of(routes, pins, "a")
    assert pads and all(box.area() >= rule("li.6") for box in pads)
    assert all(polygon.area() >= rule("li.6") for polygon in merged.each())


def test_pad_on_full_li_pin_keeps_the_contact_size():
    pins = [("a", "li1", (990, 990, 1240, 1240)), ("a", "met1", (6000, 6000, 6400, 6400))]
    routes = make(pins).route()
    assert pieces(routes, pins, "a") == 1
    merged, pads = li_of(routes, pins, "a")
    assert pads and all(box.width() == rule("ct.1_a") for box in pads)
    assert all(polygon.area() >= rule("li.6") for polygon in merged.each())


# separation

def test_side_by_side_nets_do_not_short():
    pins = [("a", "met1", (470, 1850, 770, 2150)), ("a", "met1", (6910, 1850, 7210, 2150)),
            ("b", "met1", (470, 2310, 770, 2610)), ("b", "met1", (6910, 2310, 7210, 2610))]
    router = make(pins)
    routes = router.route()
    assert pieces(routes, pins, "a") == 1
    assert pieces(routes, pins, "b") == 1
    rows = {net: {box.center().y for item, box in routes.shapes["met1"] if item == net and box.width() > box.height()}
            for net in ("a", "b")}
    assert rows == {"a": {router.ys[4]}, "b": {router.ys[5]}}
    assert_apart(routes, pins)


@pytest.mark.parametrize("gap, straight", [(rule("m1.2"), True), (rule("m1.2") - GRID, False)])
def test_obstacle_at_spacing_leaves_the_track_free(gap, straight):
    pins = [("a", "met1", (470, 1850, 770, 2150)), ("a", "met1", (6910, 1850, 7210, 2150))]
    router = Router(AREA)
    top = router.ys[4] - rule("m1.1") // 2 - gap
    obstacles = [("met1", (3000, top - 400, 4000, top), "d")]
    routes = make(pins, obstacles).route()
    assert pieces(routes, pins, "a") == 1
    assert_apart(routes, pins, obstacles)
    rows = {box.center().y for _, box in routes.shapes["met1"] if box.width() > box.height()}
    assert (rows == {router.ys[4]}) == straight


def test_crossing_nets_keep_spacing_to_li_obstacles():
    pins = [("a", "li1", (600, 3800, 840, 4200)), ("a", "li1", (7100, 3800, 7340, 4200)),
            ("b", "met2", (3800, 600, 4200, 1000)), ("b", "met2", (3800, 7000, 4200, 7400))]
    obstacles = [("li1", (3000, 3000, 3170, 5000), "d"), ("li1", (4800, 3000, 4970, 5000), None),
                 ("met1", (2000, 3700, 2400, 4400), "b")]
    routes = make(pins, obstacles).route()
    assert pieces(routes, pins, "a") == 1
    assert pieces(routes, pins, "b") == 1
    assert_apart(routes, pins, obstacles)


# failures

def walled(net, centre):
    x, y = centre
    obstacles = []
    for layer in ("li1", "met1", "met2"):
        for box in ((x - 1500, y - 1500, x + 1500, y - 1200), (x - 1500, y + 1200, x + 1500, y + 1500),
                    (x - 1500, y - 1200, x - 1200, y + 1200), (x + 1200, y - 1200, x + 1500, y + 1200)):
            obstacles.append((layer, box, "wall"))
    pins = [(net, "met1", (x - 200, y - 200, x + 200, y + 200))]
    return pins, obstacles


def test_walled_in_net_is_named():
    inner, obstacles = walled("a", (4000, 4000))
    pins = inner + [("a", "met1", (600, 600, 1000, 1000)),
                    ("b", "met2", (6800, 600, 7200, 1000)), ("b", "met2", (6800, 6800, 7200, 7200))]
    with pytest.raises(RoutingError) as caught:
        make(pins, obstacles).route()
    assert caught.value.nets == ["a"]
    assert "a" in str(caught.value)


def test_every_walled_net_is_named_in_given_order():
    first, first_walls = walled("a", (2500, 2500))
    second, second_walls = walled("c", (7500, 7500))
    pins = first + second + [("a", "met1", (600, 8600, 1000, 9000)), ("c", "met1", (8600, 600, 9000, 1000))]
    router = make(pins, first_walls + second_walls, area=db.Box(0, 0, 10000, 10000))
    with pytest.raises(RoutingError) as caught:
        router.route(["c", "a"])
    assert sorted(caught.value.nets) == ["a", "c"]


def test_single_pin_net_is_refused():
    router = make([("a", "met1", (1000, 1000, 1400, 1400)), ("a", "met1", (5000, 5000, 5400, 5400)),
                   ("b", "met1", (3000, 3000, 3400, 3400))])
    with pytest.raises(ValueError, match="b"):
        router.route()


def test_pin_outside_area_is_refused():
    router = Router(AREA)
    router.pin("a", "met1", db.Box(7600, 7600, 8000, 8000))
    with pytest.raises(ValueError, match="outside"):
        router.pin("a", "met1", db.Box(7605, 7600, 8005, 8000))


def test_pin_narrower_than_the_layer_is_refused():
    router = Router(AREA)
    width = rule("li.1")
    router.pin("a", "li1", db.Box(1000, 1000, 1000 + width, 1400))
    with pytest.raises(ValueError, match="narrower"):
        router.pin("a", "li1", db.Box(2000, 1000, 2000 + width - GRID, 1400))


def test_unknown_layer_is_refused():
    router = Router(AREA)
    with pytest.raises(ValueError, match="met3"):
        router.block("met3", db.Box(0, 0, 500, 500))
    with pytest.raises(ValueError, match="poly"):
        router.pin("a", "poly", db.Box(0, 0, 500, 500))


def test_routing_order_must_name_every_net_once():
    pins = [("a", "met1", (1000, 1000, 1400, 1400)), ("a", "met1", (5000, 5000, 5400, 5400)),
            ("b", "met2", (1000, 5000, 1400, 5400)), ("b", "met2", (5000, 1000, 5400, 1400))]
    router = make(pins)
    with pytest.raises(ValueError, match="leaves out"):
        router.route(["a"])
    with pytest.raises(ValueError, match="without pins"):
        router.route(["a", "b", "nokit"])
    with pytest.raises(ValueError, match="twice"):
        router.route(["a", "b", "a"])


def test_pitch_below_safe_value_is_refused():
    smallest = safe_pitch()
    assert Router(AREA).pitch == smallest
    assert Router(AREA, smallest + GRID).pitch == smallest + GRID
    with pytest.raises(ValueError, match="below"):
        Router(AREA, smallest - GRID)
    with pytest.raises(ValueError, match="grid"):
        Router(AREA, smallest + 1)


def test_safe_pitch_clears_via_pads():
    pad = rule("via.1a_a") + 2 * rule("via.5a")
    assert safe_pitch() >= pad + rule("m1.2")
    assert safe_pitch() % GRID == 0


# order

ORDER_PINS = [("short", "met1", (2900, 3500, 3300, 3900)), ("short", "met1", (4800, 3500, 5200, 3900)),
              ("long", "met1", (600, 3500, 1000, 3900)), ("long", "met1", (7000, 3500, 7400, 3900))]


@pytest.mark.parametrize("order", [["short", "long"], ["long", "short"]])
def test_short_and_long_nets_in_either_order(order):
    routes = make(ORDER_PINS).route(order)
    assert pieces(routes, ORDER_PINS, "short") == 1
    assert pieces(routes, ORDER_PINS, "long") == 1
    assert routes.length("long") > routes.length("short")
    assert_apart(routes, ORDER_PINS)


def test_own_order_does_not_depend_on_declaration():
    forward = make(ORDER_PINS).route()
    backward = make(ORDER_PINS[2:] + ORDER_PINS[:2]).route()
    assert pieces(forward, ORDER_PINS, "short") == 1
    assert pieces(forward, ORDER_PINS, "long") == 1
    assert {layer: [(net, str(box)) for net, box in items] for layer, items in forward.shapes.items()} == \
        {layer: [(net, str(box)) for net, box in items] for layer, items in backward.shapes.items()}


def test_same_input_gives_same_routes():
    pins = [("a", "li1", (2600, 2650, 2840, 2890)), ("a", "met2", (6000, 6000, 6400, 6400)),
            ("b", "met1", (600, 5000, 1000, 5400)), ("b", "li1", (6000, 1000, 6240, 1400))]
    first = make(pins).route()
    second = make(pins).route()
    assert {k: [(n, str(b)) for n, b in v] for k, v in first.shapes.items()} == \
        {k: [(n, str(b)) for n, b in v] for k, v in second.shapes.items()}


# output

def test_shapes_sit_on_the_grid_with_exact_cuts():
    pins = [("a", "li1", (2600, 2650, 2840, 2890)), ("a", "met2", (6000, 6000, 6400, 6400))]
    routes = make(pins).route()
    for items in routes.shapes.values():
        for _, box in items:
            assert all(value % GRID == 0 for value in (box.left, box.bottom, box.right, box.top))
    for _, box in routes.shapes["mcon"]:
        assert box.width() == box.height() == rule("ct.1_a")
    for _, box in routes.shapes["via"]:
        assert box.width() == box.height() == rule("via.1a_a")


def test_draw_uses_kit_layers():
    pins = [("a", "met1", (1000, 1000, 1400, 1400)), ("a", "met2", (5000, 5000, 5400, 5400))]
    routes = make(pins).route()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    routes.draw(layout, top)
    for name, items in routes.shapes.items():
        assert top.shapes(layout.layer(*LAYERS[name])).size() == len(items)

    coarse = db.Layout()
    coarse.dbu = 0.005
    with pytest.raises(ValueError, match="dbu"):
        routes.draw(coarse, coarse.create_cell("TOP"))


def test_length_of_unrouted_net_is_refused():
    pins = [("a", "met1", (1000, 1000, 1400, 1400)), ("a", "met1", (5000, 1000, 5400, 1400))]
    routes = make(pins).route()
    with pytest.raises(ValueError, match="b"):
        routes.length("b")


# access

def test_li_pin_hemmed_in_on_li_is_reached_through_an_mcon():
    pins = [("a", "li1", (2605, 2655, 2775, 2985)), ("a", "met1", (6000, 6000, 6400, 6400))]
    obstacles = [("li1", (2000, 2000, 2435, 3600), "d"), ("li1", (2945, 2000, 3400, 3600), "d"),
                 ("li1", (2435, 2000, 2945, 2485), "d"), ("li1", (2435, 3155, 2945, 3600), "d")]
    routes = make(pins, obstacles).route()
    assert pieces(routes, pins, "a") == 1
    assert any(db.Box(2605, 2655, 2775, 2985).contains(box.center()) for _, box in routes.shapes["mcon"])
    assert_apart(routes, pins, obstacles)


def test_joined_boxes_are_one_pin_reached_anywhere():
    strip, foot, far = (2000, 1000, 2170, 6000), (800, 830, 2170, 1000), (5000, 7000, 5400, 7400)
    keep_out = [(layer, (2240, 1000, 7000, 6000), None) for layer in ("li1", "met1")]

    alone = make([("a", "li1", strip), ("a", "met2", far)], keep_out)
    with pytest.raises(RoutingError):
        alone.route()

    joined = make([], keep_out)
    joined.pin("a", "li1", db.Box(*strip), "plate")
    joined.pin("a", "li1", db.Box(*foot), "plate")
    joined.pin("a", "met2", db.Box(*far))
    routes = joined.route()
    assert pieces(routes, [("a", "li1", strip), ("a", "li1", foot), ("a", "met2", far)], "a") == 1
