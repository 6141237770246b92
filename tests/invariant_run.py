# Batch run of the layout invariant check

import contextlib
import io
import os
import sys

script = globals().get("script") or "checks/check_layout.py"
cases = globals().get("cases")
out = globals().get("out")
if not cases or not out:
    print("invariant_run: give -rd cases=LIST -rd out=DIR (LIST holds one NAME [PATH] a line)")
    sys.exit(1)

# compile the check once; each case runs it in fresh globals, as klayout -b -r -rd gds=PATH would
with open(script) as source:
    code = compile(source.read(), script, "exec")

os.makedirs(out, exist_ok=True)
with open(cases) as listing:
    for line in listing:
        fields = line.split(None, 1)
        if not fields:
            continue
        name = fields[0]
        scope = {"__name__": "__main__"}
        if len(fields) > 1:
            scope["gds"] = fields[1].strip()
        text = io.StringIO()
        status = 0
        with contextlib.redirect_stdout(text), contextlib.redirect_stderr(text):
            try:
                exec(code, scope)
            except SystemExit as stop:
                status = stop.code if isinstance(stop.code, int) else 1
            except Exception as error:
                print("invariant_run: the check crashed: %s: %s" % (type(error).__name__, error))
                status = 2
        with open(os.path.join(out, "check.%s.out" % name), "w") as result:
            result.write(text.getvalue())
        with open(os.path.join(out, "check.%s.rc" % name), "w") as result:
            result.write("%d\n" % status)
        print("invariant_run: %s exit %d" % (name, status), flush=True)
