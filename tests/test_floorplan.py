# Floorplan of gnss_lna

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks" / "gnss_lna" / "sizes.toml"


def load_layout():
    spec = importlib.util.spec_from_file_location("gnss_lna_layout", ROOT / "blocks" / "gnss_lna" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load_layout()


def sizes(**hbt):
    found = tomllib.loads(SIZES.read_text())
    found["hbt"].update(hbt)
    return found


def base(**hbt):
    """Today's sizes with the replica and QT at the emitters that the floorplan was drawn for."""
    return sizes(**{"replica_nx": layout.BASE_REPLICA_NX, "sink_nx": layout.BASE_SINK_NX, **hbt})


RIGHT_OF_SINK = ("mf_at", "rgf_at", "csf_at", "cdec_at")


def shift(before, after, name):
    return getattr(after, name)[0] - getattr(before, name)[0]


# Replica

@pytest.mark.parametrize("extra", [1, 2])
def test_wider_replica_moves_rr_and_cvb(extra):
    print(f"replica {extra} emitters over the drawn floorplan")
    before = layout.floorplan(base())
    after = layout.floorplan(base(replica_nx=layout.BASE_REPLICA_NX + extra))
    step = extra * layout.EMITTER_PITCH
    assert shift(before, after, "replica_at") == 0.0
    assert shift(before, after, "rr_at") == pytest.approx(step)
    assert shift(before, after, "cvb_at") == pytest.approx(step)
    assert shift(before, after, "sink_at") == pytest.approx(step)
    assert after.width - before.width == pytest.approx(step)


def test_narrower_replica_leaves_its_gap():
    print("replica one emitter under the drawn floorplan")
    before = layout.floorplan(base())
    after = layout.floorplan(base(replica_nx=layout.BASE_REPLICA_NX - 1))
    assert after == before


# Sink

@pytest.mark.parametrize("extra", [1, 4])
def test_wider_sink_moves_mf_and_all_right_of_it(extra):
    print(f"QT {extra} emitters over the drawn floorplan")
    before = layout.floorplan(base())
    after = layout.floorplan(base(sink_nx=layout.BASE_SINK_NX + extra))
    step = extra * layout.EMITTER_PITCH
    assert shift(before, after, "sink_at") == 0.0
    for name in RIGHT_OF_SINK:
        assert shift(before, after, name) == pytest.approx(step), name
    assert after.vb_spine[0] - before.vb_spine[0] == pytest.approx(step)
    assert after.sf_lane[0] - before.sf_lane[0] == pytest.approx(step)
    assert after.lane_shift - before.lane_shift == pytest.approx(step)
    assert after.width - before.width == pytest.approx(step)
    assert (shift(before, after, "rr_at"), shift(before, after, "cvb_at")) == (0.0, 0.0)


def test_narrower_sink_leaves_its_gap():
    print("QT one emitter under the drawn floorplan")
    before = layout.floorplan(base())
    after = layout.floorplan(base(sink_nx=layout.BASE_SINK_NX - 1))
    assert after == before


def test_replica_and_sink_add_up():
    print("replica and QT both wider")
    before = layout.floorplan(base())
    after = layout.floorplan(base(replica_nx=layout.BASE_REPLICA_NX + 1, sink_nx=layout.BASE_SINK_NX + 2))
    assert shift(before, after, "sink_at") == pytest.approx(layout.EMITTER_PITCH)
    assert shift(before, after, "mf_at") == pytest.approx(3 * layout.EMITTER_PITCH)


# Input pair

def test_longer_row_moves_the_sink_group_by_whole_pitches():
    print("input pair two units longer")
    before = layout.floorplan(base())
    after = layout.floorplan(base(q1_units=sizes()["hbt"]["q1_units"] + 2))
    assert shift(before, after, "sink_at") == pytest.approx(2 * layout.PITCH)
    assert shift(before, after, "mf_at") == pytest.approx(2 * layout.PITCH)
    assert after.lane_shift == pytest.approx(before.lane_shift)


def test_missing_count_fails():
    print("sizes without sink_nx")
    found = base()
    del found["hbt"]["sink_nx"]
    with pytest.raises(KeyError, match="sink_nx"):
        layout.floorplan(found)
