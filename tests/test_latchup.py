import pytest

from rimpix import latchup


@pytest.mark.parametrize("name", ["one_end", "both_ends", "in_a_well", "near_first", "far_first"])
def test_reach_has_its_closed_form(layouts, name):
    expected, paths = layouts
    distance, _ = latchup.reach(latchup.top_cell(paths[name]))
    assert distance == pytest.approx(expected[name], abs=2 * latchup.RESOLUTION)


def test_far_end_is_where_the_reach_is(layouts):
    _, paths = layouts
    _, (x, y) = latchup.reach(latchup.top_cell(paths["one_end"]))
    assert x == pytest.approx(32.0, abs=0.1) and 0.0 <= y <= 1.0


def test_verdict_follows_the_limit(layouts, capsys):
    _, paths = layouts
    assert latchup.main([str(paths["both_ends"])]) == 0
    assert latchup.main([str(paths["one_end"])]) == 1
    assert "OVER the 20 um" in capsys.readouterr().out
    assert latchup.main([str(paths["both_ends"]), "--limit", "15"]) == 1


def test_no_tie_cannot_be_judged(layouts):
    _, paths = layouts
    assert latchup.main([str(paths["no_tie"])]) == 2


def test_missing_and_garbled_files_cannot_be_judged(tmp_path):
    assert latchup.main([str(tmp_path / "absent.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 4)
    assert latchup.main([str(garbled)]) == 2
