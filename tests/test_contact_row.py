"""Contact rows."""

import pytest

from wadtile.leaves.shapes import contact_row


def test_as_many_as_fit_centred():
    assert contact_row(0, 1000, 170, 170, 60) == [75, 415, 755]


def test_count_that_just_fits():
    lefts = contact_row(0, 990, 190, 510, 50, count=2)
    print("two slots in 0.99 um:", lefts)
    assert lefts == [50, 750]


@pytest.mark.parametrize("low, high, count", [
    pytest.param(0, 985, 2, id="one-grid-short"),
    pytest.param(0, 1000, 0, id="zero"),
    pytest.param(0, 280, None, id="none-fits"),
])
def test_count_refused(low, high, count):
    with pytest.raises(ValueError, match="do not fit"):
        contact_row(low, high, 190, 510, 50, count=count)
