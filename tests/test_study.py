import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "study"))

import divider_table  # noqa: E402
import trim_solve  # noqa: E402
from divider_table import TableError  # noqa: E402
from trim_solve import SolveError  # noqa: E402

TEMPS = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]


def sweep_line(temp, vcore, code, knob, current):
    """One wrdata row of four vectors, each with its scale."""
    return " ".join(f"{temp:.7e} {value:.7e}" for value in (vcore, code, knob, -current)) + "\n"


def core(v27, slope):
    """A code's entry: vcore linear in temperature, slope in V/C."""
    return {"temps": list(TEMPS), "values": [v27 + slope * (temp - 27) for temp in TEMPS], "v27": v27, "na27": 10.0}


def write_runs(folder, bench, corner, entries):
    """Sweeps of one run from {(knob, code): (v27, slope)}."""
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    with open(run / "vcore_sweep.txt", "w") as sweep, open(run / "vcore_27c.txt", "w") as room:
        for (knob, code), (v27, slope) in sorted(entries.items(), key=lambda item: (item[0][1], item[0][0])):
            for temp in TEMPS:
                sweep.write(sweep_line(temp, v27 + slope * (temp - 27), code, knob, 1e-8))
            room.write(sweep_line(27.0, v27, code, knob, 1e-8))
    (run / "run.log").write_text("knob_area_um2 = 16\n")
    return run


# READING

def test_read_sweep_known(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_line(10.0, 0.7, 13, 2, 1.4e-8))
    ((temp, vcore, code, knob, current),) = trim_solve.read_sweep(str(path))
    assert (temp, vcore, code, knob) == (10.0, 0.7, 13, 2)
    assert current == pytest.approx(1.4e-8)


@pytest.mark.parametrize("text", ["", "0 0.7 0 13 0 2\n", "0 0.7 0 13 0 2 0 nan\n", "0 0.7 0 13 0 x 0 1\n"])
def test_read_sweep_rejects(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(SolveError):
        trim_solve.read_sweep(str(path))


def test_read_sweep_missing(tmp_path):
    with pytest.raises(SolveError):
        trim_solve.read_sweep(str(tmp_path / "none.txt"))


def test_read_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis\nknob_area_um2 = 380.28\n")
    assert trim_solve.read_figure(str(path), "knob_area_um2") == 380.28
    path.write_text("knob_area_um2 = lots\n")
    with pytest.raises(SolveError):
        trim_solve.read_figure(str(path), "knob_area_um2")
    path.write_text("nothing here\n")
    with pytest.raises(SolveError):
        trim_solve.read_figure(str(path), "knob_area_um2")


def test_build_table_needs_every_code(tmp_path):
    entries = {(0, code): (0.6 + 0.002 * code, 0.0) for code in range(63)}
    run = write_runs(tmp_path, "trim_codes", "tt", entries)
    with pytest.raises(SolveError):
        trim_solve.load_run(str(tmp_path), "trim_codes", "tt")
    assert run.exists()


def test_build_table_needs_room_point(tmp_path):
    sweep = [(temp, 0.7, code, 0, 1e-8) for code in range(64) for temp in TEMPS]
    room = [(27.0, 0.7, code, 0, 1e-8) for code in range(63)]
    with pytest.raises(SolveError):
        trim_solve.build_table(sweep, room)


# FIGURES

def test_box_ppm_known():
    # 7 mV over 70 C about 0.7 V is 142.9 ppm/C; half the swing gives half
    assert trim_solve.box_ppm([0.7, 0.707], [0.0, 70.0]) == pytest.approx(142.15, rel=1e-3)
    assert trim_solve.box_ppm([0.7, 0.7035], [0.0, 70.0]) == pytest.approx(71.25, rel=1e-3)


def test_tilt_ratio_sign():
    low, high = core(0.700, 0.0), core(0.710, 20e-6)
    assert trim_solve.tilt_ratio(low, high) == pytest.approx(0.14)
    assert trim_solve.tilt_ratio(core(0.700, 0.0), core(0.710, -20e-6)) == pytest.approx(-0.14)


def test_sar_pick_known():
    levels = [0.66 + 0.0013 * code for code in range(64)]
    code = trim_solve.sar_pick(levels, 0.700)
    assert levels[code] <= 0.700 < levels[code + 1]


def test_zero_tc_voltage_interpolates():
    codes = {code: core(0.65 + 0.002 * code, -20e-6 + 1e-6 * code) for code in range(64)}
    # tilt crosses zero at code 20, where vcore is 0.690 V
    assert trim_solve.zero_tc_voltage(codes) == pytest.approx(0.690)
    rising = {code: core(0.65 + 0.002 * code, 30e-6 - 1e-6 * code) for code in range(64)}
    assert trim_solve.zero_tc_voltage(rising) == pytest.approx(0.710)
    flat = {code: core(0.65 + 0.002 * code, 5e-6) for code in range(64)}
    assert trim_solve.zero_tc_voltage(flat) is None


# FLOWS

def knob_table(tc_slopes):
    """Knobs whose vcore at code 13 sits near 0.700 V, each with its own slope."""
    return {knob: {code: core(0.674 + 0.002 * code, slope) for code in range(64)}
            for knob, slope in enumerate(tc_slopes)}


@pytest.mark.parametrize("slopes, best", [([40e-6, 5e-6], 1), ([5e-6, 40e-6], 0)])
def test_two_temperatures_picks_lower_tc(slopes, best):
    table = knob_table(slopes)
    tt_zero = {"v27_13": table[0][13]["v27"], "ztc": {0: 0.7, 1: 0.7}}
    flows = trim_solve.knob_flows(table, 0, tt_zero, 0.0)
    assert flows["two temperatures"]["knob"] == best
    assert flows["best pair"]["knob"] == best
    assert flows["value only"]["knob"] == 0


def test_two_temperatures_keeps_window():
    # knob 1 has the flatter curve but cannot reach the window
    table = knob_table([40e-6, 0.0])
    for code in range(64):
        table[1][code] = core(0.75 + 0.001 * code, 0.0)
    tt_zero = {"v27_13": table[0][13]["v27"], "ztc": {0: 0.7, 1: 0.7}}
    flows = trim_solve.knob_flows(table, 0, tt_zero, 0.0)
    assert flows["two temperatures"]["knob"] == 0


def test_one_temperature_follows_shift():
    table = knob_table([0.0, 0.0])
    tt_zero = {"v27_13": table[0][13]["v27"], "ztc": {0: 0.70, 1: 0.68}}
    # a die 20 mV high at code 13 is taken to have its zero-TC point 20 mV high, so knob 1 brings it to 0.700 V
    assert trim_solve.knob_flows(table, 0, tt_zero, 0.020)["one temperature"]["knob"] == 1
    assert trim_solve.knob_flows(table, 0, tt_zero, 0.0)["one temperature"]["knob"] == 0


def test_gain_trim_lands_below_target():
    codes = {code: core(0.78, 0.0) for code in range(64)}
    flow = trim_solve.gain_trim(codes, 15, 0.0)
    step = (trim_solve.GAIN_HIGH - trim_solve.GAIN_LOW) / (trim_solve.GAIN_STEPS - 1)
    assert 0.700 - 0.78 * step < flow["vref"] <= 0.700
    assert flow["knob"] == 8


# DIVIDER TABLES

def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 0\nratio_error_mv_config_700mv_70c = -0.178\n"
                    "tap_middle          =  1.6e-01\n")
    assert divider_table.read_figures(str(path)) == {"ratio_error_mv_config_700mv_70c": -0.178}


def test_read_figures_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("settle_s_config_400mv_0c = 2..5\n")
    with pytest.raises(TableError):
        divider_table.read_figures(str(path))


def test_divider_tables_need_every_figure(tmp_path):
    for corner in divider_table.CORNERS:
        run = tmp_path / "spec" / "divider" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("per_square_l040_fa_200mv_0c = 0.01\n")
    with pytest.raises(TableError):
        divider_table.tables(str(tmp_path))
    with pytest.raises(TableError):
        divider_table.tables(str(tmp_path / "elsewhere"))
