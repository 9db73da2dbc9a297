import math
import sys
import traceback

from .errors import BenchError


def figure(name, value, out=None):
    if value is None or not math.isfinite(float(value)):
        raise BenchError(f"figure {name} has no finite value ({value!r})")
    print(f"{name} = {float(value):.6g}", file=out or sys.stdout, flush=True)


def run_bench(main):
    # Any failure ends the bench with a message and a non-zero exit, never a partial pass.
    try:
        main()
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr)
        print(f"bench error: {error}")
        sys.exit(1)
    except Exception:
        traceback.print_exc()
        print("bench error: unexpected exception (see stderr)")
        sys.exit(2)
