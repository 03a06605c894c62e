import subprocess
from pathlib import Path

import pytest

import bench_tcl

ROOT = Path(__file__).resolve().parents[1]

# Stubs for the runs that coded_runs orders: every curve, trip run and model call is logged, a
# curve's static offset is its code's, and the code choice returns the code under test.
STUBS = """
namespace eval model {}
proc model::has_port {cell port} { return 1 }
proc pump::curve {name code vd start} {
    puts "curve $name"
    dict create code $code vd $vd
}
proc pump::charge_figures {run nominal} {
    set offset [dict get {0 400 3 40} [dict get $run code]]
    dict create static_offset_ps $offset gain_small 0.9
}
proc sim::python {script args} {
    puts "python $script [lindex $args 0]"
    dict create icp_code $::picked gain_product 8200
}
proc pump::edge_run {name code vd aims start} {
    set ps {}
    foreach aim $aims {
        lappend ps [expr {round($aim * 1e12)}]
    }
    puts "edge $name $ps"
    dict create code $code vd $vd
}
"""


def tcl(folder, script):
    return bench_tcl.run(folder, "pump", script).splitlines()


def coded_runs(folder, picked):
    script = (f"set ::picked {picked}\n{STUBS}\n"
              "set kvco [dict create trips {-0.6 -0.1} low 38e6 high 44e6]\n"
              "lassign [pump::coded_runs $kvco {}] code runs\n"
              "puts \"code $code centre [dict get $runs centre code] lo [dict get $runs lo code]\"\n")
    return tcl(folder, script)


def test_trips_run_at_the_chosen_code_alone(tmp_path):
    lines = coded_runs(tmp_path, 3)
    assert [line for line in lines if line.startswith(("curve", "edge"))] == [
        "curve charge_centre_0", "curve charge_centre_3",
        "edge charge_lo_3 40 65 15", "edge charge_hi_3 40 65 15"]
    assert lines[-1] == "code 3 centre 3 lo 3"


def test_kept_code_runs_one_centre(tmp_path):
    lines = coded_runs(tmp_path, 0)
    assert [line for line in lines if line.startswith(("curve", "edge"))] == [
        "curve charge_centre_0", "edge charge_lo_0 400 425 375", "edge charge_hi_0 400 425 375"]
    assert lines[-1] == "code 0 centre 0 lo 0"


def test_each_curve_is_read_once(tmp_path):
    script = """
proc sim::python {script args} {
    puts "python [lindex $args 1]"
    set first [lindex [split [string range [lindex $args 1] 9 end] ,] 0]
    dict create static_offset_ps [expr {$first * 1e12}]
}
set a [dict create errors {-1e-10 2e-10} charges_p {1e-15 2e-15} charges_n {0 0}]
set b [dict create errors {-3e-10 2e-10} charges_p {1e-15 2e-15} charges_n {0 0}]
foreach run [list $a $a $b $a] nominal {160e-6 160e-6 160e-6 200e-6} {
    puts "offset [dict get [pump::charge_figures $run $nominal] static_offset_ps]"
}
"""
    lines = tcl(tmp_path, script)
    assert [line for line in lines if line.startswith("python")] == [
        "python --errors=-1.000000e-10,2.000000e-10", "python --errors=-3.000000e-10,2.000000e-10",
        "python --errors=-1.000000e-10,2.000000e-10"]
    assert [line for line in lines if line.startswith("offset")] == [
        "offset -100.0", "offset -100.0", "offset -300.0", "offset -100.0"]


@pytest.mark.parametrize("calibration", ["32 96", "96 32"])
def test_bank_codes_span_the_calibration(tmp_path, calibration):
    codes = " ".join(str(code) for code in list(range(0, 128, 4)) + [127])
    lines = tcl(tmp_path, f"puts [pump::bank_codes {{{codes}}} {{{calibration}}}]")
    assert lines == [" ".join(str(code) for code in range(32, 97, 4))]


def test_bank_codes_refuse_an_empty_span(tmp_path):
    path = tmp_path / "case.tcl"
    path.write_text(f"source {ROOT}/bench/sim.tcl\nsource {ROOT}/bench/pump.tcl\n"
                    "puts [pump::bank_codes {0 4 8} {32 96}]\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no bank codes from 32 to 96" in result.stderr
