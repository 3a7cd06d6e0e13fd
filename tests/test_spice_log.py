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


def test_missing_vector_fails():
    # a comparison on a vector that was not saved reads as false and would pass silently
    assert fatal_lines("Warning from checkvalid: vector xdut.sense_latch is not available or has zero length.\n")


def test_failed_stepping_fails():
    assert fatal_lines("Warning: singular matrix: check node x\nNote: Dynamic gmin stepping failed\n")


def test_osdi_error_text_is_not_a_failure():
    assert fatal_lines("OSDI: error count 0 in r3_cmc\n") == []


LADDER = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
"""


def test_gmin_failure_mended_by_source_stepping_passes():
    log = LADDER + "Note: Source stepping completed\nNote: Starting dynamic gmin stepping\n" \
        "Note: Dynamic gmin stepping completed\n"
    assert fatal_lines(log) == []


def test_failed_source_stepping_fails():
    assert len(fatal_lines(LADDER + "Warning: source stepping failed\n")) == 3


def test_ladder_left_unfinished_fails():
    assert len(fatal_lines(LADDER)) == 2


def test_failure_is_not_mended_by_the_next_ladder():
    log = LADDER + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert len(fatal_lines(log)) == 2
