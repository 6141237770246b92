#!/usr/bin/env bash
# Wellload bench start check

# case, plant index, and the vnw_start_mv that the bench must print (the patch holds the array's
# well and the reduced load at 4 and -8, -8 and 4, 11 and 0, 0 and -9 mV from VDD; the larger
# error counts)
bash "$(dirname "$0")/start_check.sh" wellload tests/cases/wellload_start_offset.patch 0.05 4 <<'PLAN'
wellload_start_worst_second 1 -8
wellload_start_worst_first 2 -8
wellload_start_just_past 3 11
wellload_start_just_inside 4 -9
PLAN
