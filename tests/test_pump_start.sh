#!/usr/bin/env bash
# Pump bench start check

# case, plant index, and the vnw_start_mv that the bench must print (the patch sets the errors:
# 11, -11 and 9 mV in the start runs, then 4 and -8, -8 and 4, -4 and 8 mV in the start and the
# held runs)
bash "$(dirname "$0")/start_check.sh" pump tests/cases/pump_start_offset.patch 0.2 6 <<'PLAN'
pump_start_just_past_high 1 11
pump_start_just_past_low 2 -11
pump_start_just_inside 3 9
pump_start_worst_later_run 4 -8
pump_start_worst_first_run 5 -8
pump_start_worst_later_positive 6 8
PLAN
