# ==============================================================================
# lane_timing.py : bit rate and timing of the whole-lane runs
# ==============================================================================
"""Bit rate, word clock and compared bits of the whole-lane runs, shared by
the lane bench and the scans that rebuild its far-end frame."""

BIT_RATE = 16e9
UI       = 1 / BIT_RATE
CLOCK    = 8e9
WORD     = 8 / BIT_RATE               # one ck2g period carries eight serial bits
BITS     = 254                        # PRBS7 bits compared, two whole periods
RESET_AT = 2.0e-9                     # rst_n released once the biases have settled
PIPELINE = 6.5e-9                     # first ck2g edge to first far-end bit compared, once settled
TAIL     = 0.2e-9                     # run past the last compared bit
GRID     = UI / 80                    # both eye windows (0.45 and 0.65 UI) whole on it
