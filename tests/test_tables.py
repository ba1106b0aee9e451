"""gm/ID and delay table checks"""

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))

import gmid  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN_OVER_Q = 8.617333e-5


def gmid_path(corner):
    return ROOT / "tables" / f"gmid_{corner}.csv"


def delay_path(corner):
    return ROOT / "tables" / f"delay_{corner}.csv"


def groups(rows):
    found = {}
    for row in rows:
        found.setdefault((row["device"], row["vds_v"]), []).append(row)
    return found


@pytest.fixture(scope="module", params=list(gmid.CORNERS))
def corner(request):
    return request.param


# Committed tables

def test_every_corner_parses(corner):
    for path in (gmid_path(corner), delay_path(corner)):
        rows = gmid.read_table(path)
        print(f"{path.name}: {len(rows)} rows")
        assert path.read_text().splitlines()[0].endswith(gmid.command(corner))


def test_every_device_and_drain_voltage(corner):
    vdd = gmid.CORNERS[corner][1]
    found = groups(gmid.read_table(gmid_path(corner)))
    expected = {(device, round(vds, 6)) for device in gmid.DEVICES for vds in (vdd / 2, gmid.TAIL_VDS)}
    assert set(found) == expected
    for key, rows in found.items():
        assert [row["vgs_v"] for row in rows] == gmid.table_grid(vdd), key


def test_current_rises_with_gate_voltage(corner):
    for key, rows in groups(gmid.read_table(gmid_path(corner))).items():
        current = numpy.abs([row["id_ua"] for row in rows])
        assert numpy.all(numpy.diff(current) > 0), key


def test_gm_over_id_falls_above_threshold(corner):
    for key, rows in groups(gmid.read_table(gmid_path(corner))).items():
        above = [row["gm_over_id"] for row in rows if row["vgs_v"] >= row["vth_v"]]
        assert len(above) >= 5, key
        assert numpy.all(numpy.diff(above) < 0), key


def test_current_sign_convention(corner):
    for row in gmid.read_table(gmid_path(corner)):
        if row["device"].startswith("pmos"):
            assert row["id_ua"] < 0, row
        else:
            assert row["id_ua"] > 0, row
        for name in ("vds_v", "vgs_v", "gm_over_id", "gm_us", "gds_us", "gain", "cgg_af", "ft_ghz", "vth_v"):
            assert row[name] > 0, (name, row)


def test_columns_agree_with_each_other(corner):
    for row in gmid.read_table(gmid_path(corner)):
        assert row["gm_over_id"] == pytest.approx(row["gm_us"] / abs(row["id_ua"]), rel=1e-4)
        assert row["gain"] == pytest.approx(row["gm_us"] / row["gds_us"], rel=1e-4)
        ft = row["gm_us"] * 1e-6 / (2 * math.pi * row["cgg_af"] * 1e-18) * 1e-9
        assert row["ft_ghz"] == pytest.approx(ft, rel=1e-4)


def test_gm_over_id_below_thermal_limit(corner):
    limit = 1 / (BOLTZMANN_OVER_Q * (gmid.CORNERS[corner][2] + 273.15))
    rows = gmid.read_table(gmid_path(corner))
    peak = max(row["gm_over_id"] for row in rows)
    print(f"{corner}: peak gm/Id {peak:.1f} /V against {limit:.1f} /V")
    assert limit / 2 < peak < limit


def test_threshold_order_of_flavours(corner):
    vdd = gmid.CORNERS[corner][1]
    vth = {row["device"]: row["vth_v"] for row in gmid.read_table(gmid_path(corner))
           if row["vds_v"] == round(vdd / 2, 6)}
    for kind in ("nmos", "pmos"):
        assert vth[f"{kind}_slvt"] < vth[f"{kind}_lvt"] < vth[f"{kind}_rvt"], vth


def test_delay_table_is_complete(corner):
    rows = gmid.read_table(delay_path(corner))
    values = {(row["measure"], row["flavour"], row["tail_ma"]): row["value"] for row in rows}
    for flavour in gmid.FLAVOURS:
        for measure in gmid.FO4_MEASURES:
            assert values[(measure, flavour, None)] > 0
        fo4 = values[("fo4_ps", flavour, None)]
        assert fo4 == pytest.approx((values[("fo4_tphl_ps", flavour, None)]
                                     + values[("fo4_tplh_ps", flavour, None)]) / 2, rel=1e-4)
        for tail in gmid.CML_TAILS_MA:
            for measure in gmid.CML_MEASURES:
                assert (measure, flavour, tail) in values
            assert values[("cml_f3db_ghz", flavour, tail)] > 0
            assert values[("cml_ghz_per_ma", flavour, tail)] == pytest.approx(
                values[("cml_f3db_ghz", flavour, tail)] / tail, rel=1e-4)
    assert len(rows) == len(gmid.FLAVOURS) * (len(gmid.FO4_MEASURES)
                                              + len(gmid.CML_TAILS_MA) * len(gmid.CML_MEASURES))


def test_slow_corner_is_slower():
    delay = {}
    for corner in gmid.CORNERS:
        for row in gmid.read_table(delay_path(corner)):
            if row["measure"] == "fo4_ps":
                delay[(corner, row["flavour"])] = row["value"]
    for flavour in gmid.FLAVOURS:
        print(f"FO4 {flavour}: " + ", ".join(f"{c} {delay[(c, flavour)]:.2f} ps" for c in gmid.CORNERS))
        assert delay[("ff_cold", flavour)] < delay[("tt", flavour)] < delay[("ss_hot", flavour)]
        assert delay[("tt", "slvt")] < delay[("tt", "lvt")]


# Reader and helpers

@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("table_*.csv")))
def test_garbled_table_is_rejected(name):
    with pytest.raises(gmid.TableError):
        gmid.read_table(CASES / name)


def test_garbled_cases_exist():
    assert len(list(CASES.glob("table_*.csv"))) >= 5


def test_missing_table_is_rejected(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_table(tmp_path / "gmid_none.csv")


def test_grid_ends_at_supply():
    assert gmid.table_grid(0.70)[-1] == 0.70
    assert gmid.table_grid(0.665)[-2:] == [0.65, 0.665]
    assert gmid.table_grid(0.735)[-2:] == [0.725, 0.735]
    assert len(gmid.table_grid(0.70)) == 21


def test_threshold_of_known_exponential():
    vgs = numpy.arange(0, 0.7, 0.005)
    current = 1e-6 * 10 ** ((vgs - 0.2625) / 0.08)
    assert gmid.threshold(vgs, current) == pytest.approx(0.2625, abs=1e-6)
    assert gmid.threshold(vgs, current * 10) == pytest.approx(0.1825, abs=1e-6)


def test_threshold_outside_sweep_fails():
    vgs = numpy.arange(0, 0.7, 0.005)
    with pytest.raises(gmid.TableError):
        gmid.threshold(vgs, numpy.full(len(vgs), 1e-9))
    with pytest.raises(gmid.TableError):
        gmid.threshold(vgs, numpy.full(len(vgs), 1e-3))
