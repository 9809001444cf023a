import pytest

from insetcells.blocks.residue_amp import bench


@pytest.fixture(autouse=True)
def own_calibrations(tmp_path_factory, monkeypatch):
    """Every test keeps its calibrations apart, so none reads another's."""
    monkeypatch.setattr(bench, "CALIBRATIONS", tmp_path_factory.mktemp("calibration"))
