from analysis.decks import log_failure


def test_clean_log_passes():
    assert log_failure("Doing analysis at TEMP = 27\nNo. of Data Rows : 100\n") is None


def test_warned_singular_matrix_at_the_operating_point_passes():
    text = "Warning: singular matrix:  check nodes a and b\nNote: Starting dynamic gmin stepping\n"
    assert log_failure(text) is None


def test_unwarned_singular_matrix_fails():
    assert log_failure("doAnalyses: singular matrix\n") == "singular matrix"


def test_error_and_timestep_fail():
    assert log_failure("Error: no such vector cmp_i\n") == "Error:"
    assert log_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-4\n") == "Timestep too small"
