"""Tests of the device facts"""

import json
import math
from pathlib import Path

import pytest

from corners import corner as Corner
from scry import facts, impedances, spice

CASES = Path(__file__).parent / "cases" / "facts"
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
Q1 = {"device": "hbt", "nx": 4, "ic": 1.5e-3, "vce": 0.45}
CASCODE = {"device": "nmos", "w": 40e-6, "l": 0.13e-6, "ng": 8, "ids": 2.26e-3, "vds": 0.5, "vsb": 0.0}




TT = Corner("tt", "tt", 1.2, 27)
COLD = Corner("slow_cold", "ss", 1.2, -40, "wcs", "wcs", "wcs")
HOT = Corner("slow_hot", "ss", 1.2, 85, "wcs", "wcs", "wcs")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    root = tmp_path_factory.mktemp("typical")
    return facts.hbt(TT, 4, 1.5e-3, 0.45, root / "q1"), facts.nmos(TT, 40e-6, 0.13e-6, 8, 2.26e-3, 0.5, 0.0, root / "cascode")


@pytest.fixture(scope="module")
def hot_and_cold(tmp_path_factory):
    return facts.facts_for([COLD, HOT], {"q1": Q1, "cascode": CASCODE}, tmp_path_factory.mktemp("corners"))


def test_hbt_meets_its_bias(typical):
    q1, _ = typical
    assert q1["ic"] == pytest.approx(1.5e-3, rel=1e-3)
    assert 0.7 < q1["vbe"] < 1.0
    assert 10e-15 < q1["cpi"] < 200e-15
    assert 1e-15 < q1["cmu"] < q1["cpi"]


def test_hbt_gm_is_near_ic_over_vt(typical):
    q1, _ = typical
    ratio = q1["gm"] / (q1["ic"] / (BOLTZMANN_OVER_Q * (TT.temp + 273.15)))

    # The card's nf and high injection (ikf) give about 0.86 of ic/Vt at 1.5 mA on Nx=4.
    assert ratio == pytest.approx(0.863, rel=0.03)


def test_hbt_resistances_follow_the_card(typical):
    q1, _ = typical
    assert q1["re"] == pytest.approx(7.13)
    assert q1["rbx"] == pytest.approx(6.93)
    assert q1["rb"] == pytest.approx(q1["rbx"] + q1["rbi"])
    assert q1["ft"] == pytest.approx(q1["gm"] / (2 * math.pi * (q1["cpi"] + q1["cmu"] + q1["cbx"])), rel=1e-5)


def test_hbt_resistances_follow_the_corner_and_its_temperature(hot_and_cold):
    cold, hot = hot_and_cold["slow_cold"]["q1"], hot_and_cold["slow_hot"]["q1"]

    # hbt_wcs scales re by 1.27 and rbx by 1.12, and VBIC by (T / tnom) to the power xre = -0.42 and xrb = 0.9
    assert cold["re"] == pytest.approx(7.13 * 1.27 * (233.15 / 300.15) ** -0.42)
    assert cold["rbx"] == pytest.approx(6.93 * 1.12 * (233.15 / 300.15) ** 0.9)
    assert hot["re"] == pytest.approx(7.13 * 1.27 * (358.15 / 300.15) ** -0.42)
    assert hot["rbx"] == pytest.approx(6.93 * 1.12 * (358.15 / 300.15) ** 0.9)
    assert hot["re"] < cold["re"] and not hot["rbx"] < cold["rbx"]


def test_hbt_cbx_holds_the_base_collector_overlap(typical):
    q1, _ = typical

    # the card's cbco is 2.36 fF at Nx=4, and the operating point's cbep alone is smaller than Cbx
    assert q1["cbco"] == pytest.approx(2.36e-15)
    assert q1["cbco"] < q1["cbx"] < 3 * q1["cbco"]


def test_card_values_that_are_missing_or_not_numbers_fail(monkeypatch):
    with pytest.raises(facts.FactsError, match="no nosuchparameter"):
        facts._card_expression("nosuchparameter")
    assert facts.temperature_scale(27, "xre") == pytest.approx(1.0)
    monkeypatch.setattr(facts, "_card_expression", lambda parameter: "0.9*Nx")
    with pytest.raises(facts.FactsError, match="not a number"):
        facts.temperature_scale(85, "xrb")


def test_hbt_at_rf_deck_names_the_values_it_is_read_with():
    arguments = dict(nx=3, vbe=0.81, vce=0.461, freq=1.385e9, rb=32.3, re=9.5, gm=0.0185, cmu=1.3e-15, cbx=3.0e-15)
    deck = facts.hbt_ac_deck(TT, *arguments.values())
    other = facts.hbt_ac_deck(TT, *dict(arguments, cbx=4.8e-15).values())

    # check that a cached Cpi is not reused for another Cbx, and the cache title stays the same
    assert facts.Cache.key(deck) != facts.Cache.key(other)
    assert deck.splitlines()[0] == other.splitlines()[0]


def test_cold_gm_is_larger(hot_and_cold):
    cold, hot = hot_and_cold["slow_cold"]["q1"], hot_and_cold["slow_hot"]["q1"]
    assert cold["ic"] == pytest.approx(hot["ic"], rel=1e-3)
    assert cold["gm"] > hot["gm"]
    assert not hot["gm"] > cold["gm"]

    # check the ratio goes as the absolute temperatures, so no corner was swapped
    assert cold["gm"] / hot["gm"] == pytest.approx((HOT.temp + 273.15) / (COLD.temp + 273.15), rel=0.1)
    assert cold["vbe"] > hot["vbe"]


def test_nmos_facts(typical):
    _, cascode = typical
    assert cascode["ids"] == pytest.approx(2.26e-3, rel=1e-3)
    assert cascode["cox"] == pytest.approx(15.4e-3, rel=0.05)
    assert cascode["vgs"] == pytest.approx(0.7, abs=0.02)
    assert cascode["gm"] == pytest.approx(16.2e-3, rel=0.03)
    assert cascode["cgs"] == pytest.approx(16.4e-15 + 18.4e-15, rel=0.03, abs=0)
    assert 0 < cascode["vdss"] < 0.5


def test_nmos_out_of_reach_raises(tmp_path):
    with pytest.raises(facts.FactsError, match="reaches only"):
        facts.nmos(TT, 1e-6, 0.13e-6, 1, 5e-3, 0.5, 0.0, tmp_path)


def test_facts_for_gives_every_point(hot_and_cold):
    assert list(hot_and_cold) == ["slow_cold", "slow_hot"]
    for corner in hot_and_cold.values():
        assert set(corner) == {"q1", "cascode"}


def test_bad_request_raises(tmp_path):
    with pytest.raises(facts.FactsError, match="exactly nx, ic, vce"):
        facts.facts_for([TT], {"q1": {"device": "hbt", "nx": 4, "ic": 1e-3}}, tmp_path)
    with pytest.raises(facts.FactsError, match="device is one of"):
        facts.facts_for([TT], {"q1": {"device": "pnp", "nx": 4}}, tmp_path)


def test_cache_hit_runs_nothing(tmp_path, monkeypatch):
    path = tmp_path / "facts.json"
    first = facts.hbt(TT, 4, 1.5e-3, 0.45, tmp_path / "run", facts.Cache(path))
    written = path.read_bytes()

    # fail every run from here on
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was run for a stored point")
    monkeypatch.setattr(spice, "run", no_run)
    monkeypatch.setattr(spice, "run_many", no_run)

    cache = facts.Cache(path)
    assert facts.hbt(TT, 4, 1.5e-3, 0.45, tmp_path / "run", cache) == first
    assert facts.facts_for([TT], {"q1": Q1}, tmp_path / "runs", cache) == {"tt": {"q1": first}}
    cache.save()
    assert path.read_bytes() == written


def test_cache_file_layout(tmp_path):
    path = tmp_path / "facts.json"
    cache = facts.Cache(path)
    facts.facts_for([TT], {"q1": Q1}, tmp_path / "runs", cache)
    text = path.read_text()
    assert text.startswith('{\n "generator": "Written by scry.facts')
    assert str(spice.model_folder()) in text

    # check the entry is keyed by the deck and titled by its first line
    deck = facts.hbt_deck(TT, 4, 1.5e-3, 0.45)
    entry = json.loads(text)["points"][facts.Cache.key(deck)]
    assert entry["title"] == deck.splitlines()[0]
    assert entry["title"].startswith("npn13G2 Nx=4 ic=1.5 mA vce=0.45 V at tt")
    assert entry["facts"]["ic"] == pytest.approx(1.5e-3, rel=1e-3)


def test_cache_miss_on_another_corner(tmp_path):
    cache = facts.Cache(tmp_path / "facts.json")
    facts.facts_for([TT], {"q1": Q1}, tmp_path / "runs", cache)
    assert cache.get(facts.hbt_deck(TT, 4, 1.5e-3, 0.45)) is not None
    assert cache.get(facts.hbt_deck(HOT, 4, 1.5e-3, 0.45)) is None


def test_garbled_cache_raises():
    with pytest.raises(facts.FactsError, match="can't be read"):
        facts.Cache(CASES / "garbled.json")


def test_edited_cache_raises(tmp_path):
    path = tmp_path / "facts.json"
    facts.facts_for([TT], {"q1": Q1}, tmp_path / "runs", facts.Cache(path))
    table = json.loads(path.read_text())
    entry = next(iter(table["points"].values()))
    entry["facts"]["gm"] = "fast"
    path.write_text(json.dumps(table))
    with pytest.raises(facts.FactsError, match="garbled"):
        facts.Cache(path)

    # check a file of another tool
    path.write_text(json.dumps({"points": {}}))
    with pytest.raises(facts.FactsError, match="not a facts cache"):
        facts.Cache(path)


def test_hbt_at_rf_shows_more_cpi_than_its_operating_point(typical, tmp_path):
    q1, _ = typical
    request = {"device": "hbt_ac", "nx": 4, "vbe": q1["vbe"], "vce": 0.45, "freq": 1.385e9,
               "rb": q1["rb"], "re": q1["re"], "gm": q1["gm"], "cmu": q1["cmu"], "cbx": q1["cbx"]}
    at_rf = facts.facts_for([TT], {"q1": request}, tmp_path)["tt"]["q1"]
    print("operating point:", q1["cpi"], q1["ft"], "at RF:", at_rf["cpi"], at_rf["ft"])
    assert q1["cpi"] < at_rf["cpi"] < 2.5 * q1["cpi"]
    assert 0.5 * q1["ft"] < at_rf["ft"] < q1["ft"]


def test_hbt_counts_the_base_collector_overlap(typical):
    q1, _ = typical

    # the card's cbco is 2.36 fF at Nx=4, and the operating point's cbep comes on top
    assert q1["cbco"] == pytest.approx(2.36e-15, rel=1e-6, abs=0)
    assert q1["cbx"] > q1["cbco"]


def test_card_without_the_overlap_is_refused(tmp_path, monkeypatch):
    card = (spice.model_folder() / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    start = card.index(".subckt npn13G2 ")
    body = card[start:card.index(".ends npn13G2", start)]
    (tmp_path / "sg13g2_hbt_mod.lib").write_text(card.replace(body, body.replace("cbco", "cbcz")))
    monkeypatch.setattr(spice, "model_folder", lambda: tmp_path)
    with pytest.raises(facts.FactsError, match="gives npn13G2 no cbco"):
        facts.hbt_deck(TT, 4, 1.5e-3, 0.45)


def test_hbt_at_rf_keys_the_values_it_reads_with():
    deck = facts.hbt_ac_deck(TT, 4, 0.8, 0.45, 1.385e9, 30.0, 9.5, 0.07, 5e-15, 10e-15)
    for changed in (facts.hbt_ac_deck(TT, 4, 0.8, 0.45, 1.385e9, 30.0, 9.5, 0.071, 5e-15, 10e-15),
                    facts.hbt_ac_deck(TT, 4, 0.8, 0.45, 1.385e9, 30.0, 9.6, 0.07, 5e-15, 10e-15),
                    facts.hbt_ac_deck(TT, 4, 0.8, 0.45, 1.385e9, 30.0, 9.5, 0.07, 6e-15, 10e-15),
                    facts.hbt_ac_deck(TT, 4, 0.8, 0.45, 1.385e9, 30.0, 9.5, 0.07, 5e-15, 12e-15)):
        assert facts.Cache.key(changed) != facts.Cache.key(deck)


def test_hbt_at_rf_takes_the_overlap_out_of_cpi():
    traces = {"i(vb)": [-(1e-5 + 2e-4j)], "i(vc)": [-(0.07 - 1e-4j)]}
    plain = facts.hbt_ac_facts(traces, 1e9, 30.0, 0.0, 0.07, 5e-15, 10e-15)
    overlap = facts.hbt_ac_facts(traces, 1e9, 30.0, 0.0, 0.07, 5e-15, 12e-15)
    assert plain["cpi"] - overlap["cpi"] == pytest.approx(2e-15, rel=1e-2, abs=0)


# one unit near Q1's at slow_hot
UNIT = {"rb": 39.2, "re": 11.2, "gm": 7.93e-3, "gpi": 2.3e-5, "cpi": 13.1e-15, "cmu": 1.52e-15, "cbx": 5.3e-15, "ccs": 3e-15}


def test_hbt_at_rf_reads_back_the_cpi_of_its_own_model():
    omega = 2 * math.pi * 1.385e9
    y11 = impedances.model_y(UNIT, 1.385e9)[0, 0]
    arguments = (UNIT["rb"], UNIT["re"], UNIT["gm"], UNIT["cmu"], UNIT["cbx"])
    assert facts.intrinsic_cpi(y11, omega, *arguments) == pytest.approx(UNIT["cpi"], rel=1e-6)

    # check a second Cpi, so that the reading follows the device and is no constant
    other = dict(UNIT, cpi=9.0e-15)
    assert facts.intrinsic_cpi(impedances.model_y(other, 1.385e9)[0, 0], omega, *arguments) == pytest.approx(9.0e-15, rel=1e-6)


def test_current_gain_reading_puts_too_much_into_cpi():
    freq = 1.385e9
    y = impedances.model_y(UNIT, freq)
    traces = {"i(vb)": [-y[0, 0]], "i(vc)": [-y[1, 0]]}
    exact = facts.hbt_ac_facts(traces, freq, UNIT["rb"], UNIT["re"], UNIT["gm"], UNIT["cmu"], UNIT["cbx"])["cpi"]
    h21 = (UNIT["gm"] * y[0, 0] / y[1, 0]).imag / (2 * math.pi * freq) - UNIT["cmu"] - UNIT["cbx"]
    print("Cpi exact", exact, "from h21", h21)
    assert exact == pytest.approx(UNIT["cpi"], rel=1e-5)
    assert h21 > 1.03 * exact


def test_hbt_at_rf_refuses_an_admittance_that_leaves_no_cpi():
    omega = 2 * math.pi * 1e9
    with pytest.raises(facts.FactsError, match="all Cbx"):
        facts.intrinsic_cpi(1j * omega * 5e-15, omega, 30.0, 9.0, 0.07, 1e-15, 5e-15)
    with pytest.raises(facts.FactsError, match="rb .* alone"):
        facts.intrinsic_cpi(1 / 30.0 + 1j * omega * 5e-15, omega, 30.0, 9.0, 0.07, 1e-15, 5e-15)
    with pytest.raises(facts.FactsError, match="Cpi of"):
        facts.hbt_ac_facts({"i(vb)": [-1e-5 + 0j], "i(vc)": [-0.07 + 0j]}, 1e9, 30.0, 9.0, 0.07, 1e-15, 5e-15)


def test_hbt_at_rf_needs_both_currents():
    with pytest.raises(facts.FactsError, match="no i"):
        facts.hbt_ac_facts({"i(vb)": [1e-3j]}, 1e9, 10.0, 2.0, 0.07, 5e-15, 10e-15)
    with pytest.raises(facts.FactsError, match="no current gain"):
        facts.hbt_ac_facts({"i(vb)": [1e-3j], "i(vc)": [0j]}, 1e9, 10.0, 2.0, 0.07, 5e-15, 10e-15)


def test_passive_reads_a_capacitor_and_a_resistor(tmp_path):
    found = facts.facts_for([TT], {
        "cap": {"device": "passive", "instance": "XC a 0 cap_cmim w=20u l=20u", "va": 0.0, "freq": 1e9},
        "res": {"device": "passive", "instance": "XR a 0 0 rppd w=2u l=2u b=0", "va": 0.0, "freq": 1e6}}, tmp_path)["tt"]
    assert found["cap"]["c"] == pytest.approx(1.5e-15 * 400 + 40e-18 * 80, rel=0.01, abs=0)
    assert 200 < 1 / found["res"]["g"] < 400
    with pytest.raises(facts.FactsError, match="node a"):
        facts.passive_deck(TT, "XC b 0 cap_cmim w=20u l=20u", 0.0, 1e9)


def stored(path, corners):
    """A cache holding one made-up point, recorded at the corners given."""
    cache = facts.Cache(path, corners)
    cache.put("hbt", "made-up deck at tt\n", {"gm": 0.05})
    cache.save()
    return path.read_bytes()


@pytest.mark.parametrize("given, words", [
    ([TT], "no corner slow_cold"),
    ([TT, COLD, HOT], "corner slow_hot added"),
    ([TT, Corner("slow_cold", "ss", 1.2, -39, "wcs", "wcs", "wcs")], "corner slow_cold temp -39, not -40"),
    ([TT, Corner("slow_cold", "ss", 1.2, -40, "wcs", "wcs", "bcs")], "corner slow_cold hbt 'bcs', not 'wcs'"),
])
def test_cache_of_other_corners_is_refused_and_left_alone(tmp_path, given, words):
    path = tmp_path / "facts.json"
    written = stored(path, [TT, COLD])
    with pytest.raises(facts.FactsError, match=words) as error:
        facts.Cache(path, given)
    assert "left as it is" in str(error.value)
    assert path.read_bytes() == written


def test_cache_of_the_same_corners_in_another_order_opens(tmp_path):
    path = tmp_path / "facts.json"
    written = stored(path, [TT, COLD])
    cache = facts.Cache(path, [COLD, TT])
    assert cache.get("made-up deck at tt\n") == {"gm": 0.05}
    assert [item["name"] for item in json.loads(written)["corners"]] == ["tt", "slow_cold"]

    # check that a cache opened without corners keeps the record
    plain = facts.Cache(path)
    plain.save()
    assert [item["name"] for item in json.loads(path.read_text())["corners"]] == ["tt", "slow_cold"]


def test_cache_without_a_corner_record_is_refused(tmp_path):
    path = tmp_path / "facts.json"
    written = stored(path, None)
    assert "corners" not in json.loads(written)
    with pytest.raises(facts.FactsError, match="records no corners"):
        facts.Cache(path, [TT])
    assert path.read_bytes() == written


@pytest.mark.parametrize("corners", ["tt", [{"process": "tt"}], [["tt"]]])
def test_garbled_corner_record_is_refused(tmp_path, corners):
    path = tmp_path / "facts.json"
    table = json.loads(stored(path, [TT]))
    table["corners"] = corners
    path.write_text(json.dumps(table))
    with pytest.raises(facts.FactsError, match="corners are garbled"):
        facts.Cache(path)


def test_binary_cache_is_refused(tmp_path):
    path = tmp_path / "facts.json"
    path.write_bytes(bytes(range(128, 256)) * 16)
    with pytest.raises(facts.FactsError, match="not UTF-8 text"):
        facts.Cache(path, [TT])
