# The routed adb_chain32 with only the first and last adb_tap of each band row (the interior ones
# removed from 6_final.gds): points in the middle of a row are then farther than 20 um from a tie,
# and the kit's DRC must report LU.a / LU.b. Shows that the latch-up check of the routed block bites.
design = "adb_chain32"
expect = "drc_latchup"
sparse_taps = true
