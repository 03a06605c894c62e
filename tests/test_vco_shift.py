import numpy as np
import pytest

import bench_tcl

HOLD = 18e-9
VCM = 0.564
STEP = 1 / (8.5e9 * 50)


def tank(time, frequency):
    return np.sin(2 * np.pi * np.cumsum(frequency) * STEP)


def write_runs(folder, kvco_diff, kvco_cm, kvco_diff_trimmed):
    """kvco_cm.txt along the bench's own path and a trimmed ramp, with known gains (Hz/V).

    KVCO,CM is kvco_cm + curve * (cm - vcm), so the readings about vcm - 0.1 and vcm + 0.1 V
    differ, and KVCO,diff at vcm + 0.1 V is kvco_diff * 1.1 and at vcm - 0.1 V kvco_diff * 0.9.
    """
    points = [float(value) for value in tcl(folder, f"puts [vco::shift_path {HOLD} {VCM}]").split()]
    time = np.arange(0, points[-3], STEP)
    vd = np.interp(time, points[0::3], points[1::3])
    cm = np.interp(time, points[0::3], points[2::3])
    offset = cm - VCM
    curve = 20e6
    frequency = (7.37e9 + kvco_diff * (1 + offset) * (vd + 0.4)
                 + kvco_cm * offset + curve * offset ** 2 / 2)
    np.savetxt(folder / "kvco_cm.txt",
               np.column_stack([time, tank(time, frequency), time, vd, time, cm]))

    trimmed_time = np.arange(0, HOLD + 16e-9, STEP)
    trimmed_vd = np.interp(trimmed_time, [0, HOLD, HOLD + 16e-9], [-0.8, -0.8, 0.0])
    trimmed = 7.37e9 + kvco_diff_trimmed * (trimmed_vd + 0.4)
    np.savetxt(folder / "kvco_trimmed.txt",
               np.column_stack([trimmed_time, tank(trimmed_time, trimmed), trimmed_time, trimmed_vd]))


def tcl(folder, script):
    return bench_tcl.run(folder, "vco", script)


def readings(folder):
    script = (f"set times [vco::shift_times {HOLD}]\n"
              f"set row [vco::python cm [vco::slice {folder}/kvco_cm.txt kvco_cm_row "
              f"[dict get $times cm_high] 2] --hold {HOLD} --period 6 "
              f"--start [dict get $times cm_low] --cycles 6]\n"
              f"puts \"row [dict get $row kvco_cm]\"\n"
              f"vco::shifted_gains {folder}/kvco_cm.txt {HOLD} $times {folder}/kvco_trimmed.txt "
              f"[dict get $row kvco_cm]\n")
    output = tcl(folder, script)
    values = {"row": float(output.split("row ")[1].split()[0]) / 1e6}
    for line in output.splitlines():
        words = line.split()
        if "KVCO,diff" in words:
            label = " ".join(words[:words.index("KVCO,diff")])
            values[label] = (float(words[words.index("KVCO,diff") + 1]),
                             float(words[words.index("KVCO,CM") + 1]))
    return values


@pytest.mark.parametrize("diff, common", [(38e6, 2e6), (30e6, -3e6)])
def test_each_common_mode_reads_its_own_gains(diff, common, tmp_path):
    write_runs(tmp_path, diff, common, 36e6)
    values = readings(tmp_path)
    assert values["row"] == pytest.approx(common / 1e6, abs=0.3)
    assert values["vcm"][0] == pytest.approx(36.0, abs=0.5)
    assert values["vcm - 0.1 V"][0] == pytest.approx(0.9 * diff / 1e6, abs=0.5)
    assert values["vcm + 0.1 V"][0] == pytest.approx(1.1 * diff / 1e6, abs=0.5)
    assert values["vcm - 0.1 V"][1] == pytest.approx(common / 1e6 - 2.0, abs=0.4)
    assert values["vcm + 0.1 V"][1] == pytest.approx(common / 1e6 + 2.0, abs=0.4)


def test_a_missing_run_is_reported_not_read(tmp_path):
    write_runs(tmp_path, 38e6, 2e6, 36e6)
    (tmp_path / "kvco_trimmed.txt").unlink()
    script = (f"set times [vco::shift_times {HOLD}]\n"
              f"puts [catch {{vco::shifted_gains {tmp_path}/kvco_cm.txt {HOLD} $times "
              f"{tmp_path}/kvco_trimmed.txt 2e6}}]\n")
    assert tcl(tmp_path, script).strip().splitlines()[-1] == "1"


def test_a_slice_keeps_the_rows_up_to_its_time(tmp_path):
    data = tmp_path / "wave.txt"
    data.write_text("0 1 0 2 0 3\n1e-9 4 1e-9 5 1e-9 6\n2e-9 7 2e-9 8 2e-9 9\n")
    tcl(tmp_path, f"vco::slice {data} part 1.5e-9 2")
    assert (tmp_path / "part.txt").read_text().split("\n") == ["0 1 0 3", "1e-9 4 1e-9 6", ""]
