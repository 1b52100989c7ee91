import re
import sys

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


def cpu_seconds(text):
    """CPU time of the analyses from ngspice's 'rusage time' line, the last one if there are several."""
    found = [match.group(1) for match in map(ANALYSIS_TIME.match, text.splitlines()) if match]
    if not found:
        raise ValueError("no 'Total analysis time' line; the deck must end with 'rusage time'")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise ValueError(f"analysis time '{found[-1]}' is not a number") from None
    if not seconds > 0:
        raise ValueError(f"analysis time of {seconds} s is not positive")
    return seconds


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m fustap.cpu RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            seconds = cpu_seconds(handle.read())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"fustap.cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
