"""The fatal-message check of ngspice logs (kipin.ngspice.check_log): no message is exempted.

The clean log below is the head and tail of a log of Kipin's own NLDM run (sky130_fd_sc_hdll__inv_2
plain, tt); no line of the logs of Kipin's runs matched the fatal patterns, so nothing needs an
exemption. A line that says error and threshold together (the old code let any such line pass)
fails the run like any other error.
"""
import pytest

from kipin import ngspice
from kipin.errors import RunFailed

CLEAN = """
Note: Compatibility modes selected: hs a


Circuit: * kipin nldm timing deck: sky130_fd_sc_hdll__inv_2 plain tt_025c_1v80 loads 1-4

option SCALE: Scale is set to 1e-06 for instance and model parameters
Reset re-loads circuit * kipin nldm timing deck: sky130_fd_sc_hdll__inv_2 plain tt_025c_1v80 loads 1-4
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vpwr                                       1.8
vgnd                                         0
vgnd#branch                        3.20298e-11
vpwr#branch                       -3.20298e-11

 Reference value :  8.10000e-11
No. of Data Rows : 504
binary raw file "out.raw"
ngspice-45 done
"""


def test_clean_log_of_a_kipin_run_passes():
    ngspice.check_log(CLEAN, "clean")


def test_matrix_statistics_line_with_threshold_passes():
    # ngspice's sparse-matrix statistics (printed on request) name a threshold without an error
    ngspice.check_log(CLEAN + "     Relative Threshold = 1.000000e-03\n", "stats")


@pytest.mark.parametrize("line", [
    "Error: threshold 'vth0' not found in model nfet_01v8",
    "error: measure threshold crossing failed",
    "Threshold error: 2 crossings",
    "Error on line 12: .param threshold=",
])
def test_an_error_naming_a_threshold_fails(line):
    with pytest.raises(RunFailed, match="reported: " + line.split(":")[0]):
        ngspice.check_log(CLEAN + line + "\n", "err")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(o3_y)", "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Warning: singular matrix:  check node o1_y", "Could not find include file x.spice",
    "Unknown subckt: x0 a b sky130_fd_sc_hd__nokit", "Fatal error in ngspice",
    "Line 3 not parsed: foo",
])
def test_every_fatal_kind_fails(line):
    with pytest.raises(RunFailed):
        ngspice.check_log(CLEAN + line + "\n", "fatal")
