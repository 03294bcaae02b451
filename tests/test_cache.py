"""The cache key covers the deck, its alters, the simulator, every file it includes and what the board measures."""

import os

import pytest

from mextalk.spice import cache
from mextalk.spice.deck import DeckError, expand, included_files
from mextalk.spice.pool import Point, point_key


def write_deck(folder):
    (folder / "models").mkdir()
    (folder / "models" / "section.spice").write_text("* section\n.model nch nmos level=1\n")
    (folder / "top.lib").write_text("* library\n.lib tt\n.include models/section.spice\n.endl tt\n")
    deck = '* deck\n.lib "top.lib" tt\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n'
    return deck


def test_key_changes_when_an_included_model_file_changes(tmp_path):
    deck = write_deck(tmp_path)
    before = cache.key(deck, ["run"], "ngspice-45", cache.include_hashes(deck, tmp_path))
    model = tmp_path / "models" / "section.spice"
    model.write_text("* section\n.model nch nmos level=1 vto=0.5\n")
    os.utime(model, ns=(1, 1))
    after = cache.key(deck, ["run"], "ngspice-45", cache.include_hashes(deck, tmp_path))
    assert before != after


def test_key_changes_with_the_ngspice_version_string(tmp_path):
    deck = write_deck(tmp_path)
    includes = cache.include_hashes(deck, tmp_path)
    assert cache.key(deck, ["run"], "ngspice-45", includes) != cache.key(deck, ["run"], "ngspice-46", includes)


def test_key_changes_with_the_alters_and_the_deck(tmp_path):
    deck = write_deck(tmp_path)
    includes = cache.include_hashes(deck, tmp_path)
    base = cache.key(deck, ["alterparam load=1e-15", "run"], "v", includes)
    assert base != cache.key(deck, ["alterparam load=2e-15", "run"], "v", includes)
    assert base != cache.key(deck + "* one more line\n", ["alterparam load=1e-15", "run"], "v", includes)
    assert base == cache.key(deck, ["alterparam load=1e-15", "run"], "v", includes)


def test_key_changes_with_the_boards_measurement_label():
    class Plain:
        text = "* deck\n.end\n"

    class Relabelled(Plain):
        measures = "19 shape crossings"

    point = Point(analysis="tran 1p 1n")
    assert point_key(Plain(), point, "v", []) != point_key(Relabelled(), point, "v", [])
    # a board with no label keeps the key it had before labels
    assert point_key(Plain(), point, "v", []) == cache.key(Plain.text, point.commands(), "v", [])


def test_includes_are_followed_through_library_sections(tmp_path):
    deck = write_deck(tmp_path)
    names = [path.name for path in included_files(deck, tmp_path)]
    assert names == ["top.lib", "section.spice"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(DeckError, match="does not exist"):
        included_files(".include nowhere.spice\n", tmp_path)


def test_template_with_an_unfilled_field_fails():
    with pytest.raises(DeckError, match="not filled"):
        expand("cells_holder.sp", tag="x", ports="a b")


def test_cache_returns_what_was_put(tmp_path):
    store = cache.Cache(tmp_path)
    assert store.get("ab" * 32) is None
    store.put("ab" * 32, {"cell_rise": 0.1})
    assert store.get("ab" * 32) == {"cell_rise": 0.1}


def test_a_claimed_digest_waits_for_its_holder_and_then_finds_the_result(tmp_path):
    import threading

    store = cache.Cache(tmp_path)
    made = []

    def second():
        with store.claim("ab12"):
            made.append(("second", store.get("ab12")))

    with store.claim("ab12"):
        thread = threading.Thread(target=second)
        thread.start()
        thread.join(0.3)
        assert thread.is_alive() and not made
        store.put("ab12", {"delay": 1.5e-10})
    thread.join(5.0)
    assert made == [("second", {"delay": 1.5e-10})]


def test_a_worker_takes_a_result_another_process_left_under_the_claim(tmp_path, monkeypatch):
    from mextalk.spice import pool

    store = cache.Cache(tmp_path)
    store.put("cd34", {"peak": 0.12})
    monkeypatch.setattr(pool, "_failure", None)
    monkeypatch.setattr(pool, "run_point", lambda *arguments: pytest.fail("a cached point was run again"))
    assert pool._run([("cd34", Point())], str(tmp_path)) == [{"peak": 0.12}]
