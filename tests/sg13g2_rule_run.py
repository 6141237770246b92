# Batch run of the SG13G2 rule script

import importlib.util
import os
import sys

script = globals().get("script") or "checks/check_sg13g2_rules.py"
cases = globals().get("cases")
out = globals().get("out")
if not cases or not out:
    print("sg13g2_rule_run: give -rd cases=LIST -rd out=DIR (LIST holds one NAME PATH a line)")
    sys.exit(1)

# load the script as a module, so that its run() can be called once a case
spec = importlib.util.spec_from_file_location("check_sg13g2_rules", script)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# check each case into its own file, the exit status on the last line
os.makedirs(out, exist_ok=True)
with open(cases) as listing:
    for line in listing:
        if not line.strip():
            continue
        name, path = line.split(None, 1)
        with open(os.path.join(out, name + ".out"), "w") as result:
            status = rules.run(path.strip(), result)
            result.write("exit %d\n" % status)
        print("sg13g2_rule_run: %s exit %d" % (name, status), flush=True)
