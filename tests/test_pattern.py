import math

import pytest

from sg13prims.pattern import DUMMY, Pattern, PatternError

CENTRE = """
    Q1 Q1 Q1
    Q1 Q2 Q1
    Q1 Q1 Q1
"""
CORNER = """
    Q1 Q1 Q1
    Q1 Q1 Q1
    Q2 Q1 Q1
"""


def test_centre_pattern_has_zero_error():
    pattern = Pattern.parse(CENTRE, ["Q1", "Q2"])
    assert pattern.count("Q1") == 8 and pattern.count("Q2") == 1
    assert pattern.centroid("Q1") == pattern.centroid("Q2") == (1.0, 1.0)
    assert pattern.centroid_error() == 0.0


def test_corner_pattern_error_matches_hand_figure():
    # Q2 at (0, 0); Q1 holds the other eight places, (9 - 0) / 8 = 1.125 in x and in y
    pattern = Pattern.parse(CORNER, ["Q1", "Q2"])
    assert pattern.centroid("Q2") == (0.0, 0.0)
    assert pattern.centroid("Q1") == pytest.approx((1.125, 1.125))
    assert pattern.centroid_error() == pytest.approx(1.125 * math.sqrt(2))


def test_dummy_border_keeps_the_centroids():
    core = Pattern.parse(CORNER, ["Q1", "Q2"])
    bordered = core.with_dummy_border()
    assert (bordered.columns, len(bordered.rows)) == (5, 5)
    assert len(bordered.dummies()) == 16
    assert all(name == DUMMY for name in bordered.rows[0] + bordered.rows[-1])
    assert bordered.centroid("Q2") == (1.0, 1.0)
    assert bordered.centroid_error() == pytest.approx(core.centroid_error())


def test_rows_are_written_top_first():
    pattern = Pattern.parse("A B\nB B", ["A", "B"])
    assert pattern.centroid("A") == (0.0, 1.0)


def test_centroid_error_takes_the_largest_pair_in_either_order():
    text = """
        A A C
        B C C
        C C C
    """
    forward = Pattern.parse(text, ["A", "B", "C"]).centroid_error()
    backward = Pattern.parse(text, ["C", "B", "A"]).centroid_error()
    pairs = Pattern.parse(text, ["A", "B", "C"])
    distances = [pairs.centroid_error([first, second]) for first, second in (("A", "B"), ("A", "C"), ("B", "C"))]
    assert len(set(round(value, 9) for value in distances)) == 3
    assert forward == pytest.approx(max(distances)) == pytest.approx(backward)


def test_ragged_grid_is_an_error():
    with pytest.raises(PatternError, match="row 1 has 2 units"):
        Pattern.parse("Q1 Q1 Q1\nQ1 Q2\nQ1 Q1 Q1", ["Q1", "Q2"])


def test_unknown_device_name_is_an_error():
    with pytest.raises(PatternError, match="'Q3' in row 1"):
        Pattern.parse("Q1 Q1 Q1\nQ1 Q3 Q1\nQ1 Q1 Q1", ["Q1", "Q2"])


def test_device_without_unit_and_empty_pattern_are_errors():
    with pytest.raises(PatternError, match="'Q2' has no unit"):
        Pattern.parse("Q1 Q1", ["Q1", "Q2"])
    with pytest.raises(PatternError, match="at least one unit"):
        Pattern([], ["Q1"])
    with pytest.raises(PatternError, match="kept for dummies"):
        Pattern([["D"]], ["D"])
