from rawcapcount import ngspice


def test_operating_point_node_named_error_is_no_failure():
    text = "vrst#branch                     0\nerror                                        0\nready  1.8\n"
    assert ngspice.failures(text) == []


def test_ngspice_errors_are_failures():
    text = "Error: measure t1 when(WHEN) : out of interval\nok line\nERROR: fatal error in ngspice, exit(1)\n"
    assert len(ngspice.failures(text)) == 2
    assert ngspice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
