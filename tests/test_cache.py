import pytest

from ovlet.spice.cache import Cache, point_key

CONTEXT = {
    "section": "mos_tt",
    "files": {"sg13g2_moslv_mod.lib": "ab12"},
    "ngspice": ["ngspice-45", "cd34"],
}
DECK = "* ovlet deck\nvd D 0 pwl(0 0 1e-9 1.2)\ncload Q 0 1e-14\n.end\n"
REQUEST = {"tran": [1e-12, 5e-9, 1e-12], "measure": [{"kind": "edge", "name": "rise"}]}


def test_point_key_is_stable():
    first = point_key(CONTEXT, DECK, REQUEST)
    second = point_key(dict(reversed(list(CONTEXT.items()))), str(DECK), dict(REQUEST))
    assert first == second
    assert len(first) == 64


def test_point_key_changes_with_deck():
    deck = DECK.replace("1e-14", "2e-14")
    assert point_key(CONTEXT, DECK, REQUEST) != point_key(CONTEXT, deck, REQUEST)


def test_point_key_changes_with_request():
    request = {**REQUEST, "tran": [5e-13, 5e-9, 5e-13]}
    assert point_key(CONTEXT, DECK, REQUEST) != point_key(CONTEXT, DECK, request)


def test_point_key_changes_with_context():
    context = {**CONTEXT, "section": "mos_ss"}
    assert point_key(CONTEXT, DECK, REQUEST) != point_key(context, DECK, REQUEST)
    context = {**CONTEXT, "files": {"sg13g2_moslv_mod.lib": "ab13"}}
    assert point_key(CONTEXT, DECK, REQUEST) != point_key(context, DECK, REQUEST)


@pytest.fixture
def cache(tmp_path):
    return Cache(tmp_path / "cache")


@pytest.fixture
def key():
    return point_key(CONTEXT, DECK, REQUEST)


def test_put_then_get_returns_the_record(cache, key):
    result = {"rise": {"times": [1.0e-9, 1.05e-9]}, "ok": True}
    cache.put(key, result)
    assert cache.get(key) == result
    assert (cache.hits, cache.misses) == (1, 0)


def test_put_replaces_the_record(cache, key):
    cache.put(key, {"value": 1})
    cache.put(key, {"value": 2})
    assert cache.get(key) == {"value": 2}
    assert list(cache.folder.rglob("*.tmp")) == []


def test_unknown_key_is_a_miss(cache, key):
    assert cache.get(key) is None
    assert (cache.hits, cache.misses) == (0, 1)


def test_truncated_record_is_a_miss(cache, key):
    cache.put(key, {"value": 1})
    path = cache._path(key)
    path.write_text(path.read_text()[:10])
    assert cache.get(key) is None
    assert (cache.hits, cache.misses) == (0, 1)


def test_binary_record_is_a_miss(cache, key):
    cache.put(key, {"value": 1})
    cache._path(key).write_bytes(b"\xff\xfe\x00garbage\x9c")
    assert cache.get(key) is None
    assert cache.misses == 1


def test_record_that_is_not_an_object_is_a_miss(cache, key):
    cache.put(key, {"value": 1})
    cache._path(key).write_text("[1, 2, 3]\n")
    assert cache.get(key) is None
    assert cache.misses == 1


def test_record_without_result_is_a_miss(cache, key):
    cache.put(key, {"value": 1})
    cache._path(key).write_text(f'{{"key": "{key}"}}\n')
    assert cache.get(key) is None
    assert cache.misses == 1


def test_record_under_another_key_is_a_miss(cache, key):
    other = point_key(CONTEXT, DECK, {**REQUEST, "tran": [2e-12, 5e-9, 2e-12]})
    cache.put(other, {"value": 1})
    cache._path(key).parent.mkdir(parents=True, exist_ok=True)
    cache._path(key).write_text(cache._path(other).read_text())
    assert cache.get(key) is None
    assert cache.get(other) == {"value": 1}
    assert (cache.hits, cache.misses) == (1, 1)


def test_hits_and_misses_are_counted(cache, key):
    other = point_key(CONTEXT, DECK, {})
    cache.put(key, {"value": 1})
    cache.get(key)
    cache.get(key)
    cache.get(other)
    assert (cache.hits, cache.misses) == (2, 1)


def test_cache_folder_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("OVLET_CACHE", str(tmp_path / "elsewhere"))
    assert Cache().folder == tmp_path / "elsewhere"
