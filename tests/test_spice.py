from meas import spice


def test_clean_log_passes():
    assert not spice.failed(0, "Note: Simulation executed from .control section\nNo. of Data Rows : 74\n")


def test_exit_code_and_errors_fail():
    assert spice.failed(1, "")
    assert spice.failed(0, "Error: no such vector v(out)\n")
    assert spice.failed(0, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_unopened_cosim_image_fails():
    log = ("/tmp/project/build/rtl/cal_sar.vvp: Unable to open input file.\n"
           "Instance: a.xchip.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n")
    assert spice.failed(0, log)
