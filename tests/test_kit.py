"""Process kit refusals."""

import pytest

from wadtile import library, tech


@pytest.fixture
def default_kit(monkeypatch):
    """Clear PDK, so that kit_path falls back to the kit wadtile draws for."""
    monkeypatch.delenv("PDK", raising=False)


def test_root_unset(monkeypatch, default_kit):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.kit_path()


def test_unknown_kit_named():
    with pytest.raises(tech.KitError, match="kit 'nokit' is not supported"):
        tech.kit_path("nokit")


def test_unknown_kit_from_environment(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(tech.KitError, match="kit 'nokit' is not supported"):
        tech.kit_path()


def test_root_empty(monkeypatch, default_kit, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=f"kit '{tech.KIT}' was not found under PDK_ROOT"):
        tech.kit_path()


def test_layout_refuses_unknown_kit():
    with pytest.raises(tech.KitError, match="nokit"):
        library.layout_of(library.CELLS[0], kit="nokit")
