# ----------------------------------------------------------------------------
# after_signoff.py     listed misses against signoff's own run
# ----------------------------------------------------------------------------
import listed

# signoff's corners, whose column figures come from its run alone
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


# Each open row of the spec check has its figure recorded at each corner.
def test_every_listed_row_is_recorded():
    _, figures = listed.load_record()
    corners = listed.row_corners(CORNERS)
    missing = [f"{row} at {corner}" for row in listed.pending_rows() for corner in corners[row]
               if (corner, row) not in figures]
    assert not missing, "not recorded: " + ", ".join(missing)


def test_listed_figures_hold_their_record():
    found = listed.read_values()
    lines = listed.regressions(found, CORNERS, listed.load_record(), listed.senses())
    assert not lines, "\n".join(lines)
