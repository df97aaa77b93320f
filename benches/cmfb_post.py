"""The output CMFB's margin is the worse of the loaded and unloaded runs of benches/cmfb.sp."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    found = measure.figures(open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read())
    try:
        margins = [found["pm2_loaded_deg"], found["pm2_unloaded_deg"]]
    except KeyError as missing:
        raise measure.MeasureError("run.log lacks %s" % missing) from None
    print("pm2_deg = %.2f" % min(margins))


if __name__ == "__main__":
    main()
