from finebias.spice import fatal_lines

MENDED = """Warning: singular matrix:  check node sense
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
core_3 = 0.0021
"""


def test_mended_singular_matrix_passes():
    assert fatal_lines(MENDED) == []


def test_singular_matrix_left_unmended_fails():
    log = MENDED + "Warning: singular matrix:  check node ibias\n"
    assert len(fatal_lines(log)) == 1


def test_error_line_fails():
    assert fatal_lines("Error: measure  split0  find(FIND) : bad syntax\n")


def test_failed_stepping_fails():
    assert fatal_lines("Warning: singular matrix: check node x\nNote: Dynamic gmin stepping failed\n")


def test_osdi_error_text_is_not_a_failure():
    assert fatal_lines("OSDI: error count 0 in r3_cmc\n") == []
