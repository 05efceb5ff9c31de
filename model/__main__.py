import sys

from . import bench

if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        print("usage: python3 -m model bench (in a signoff command bench)", file=sys.stderr)
        sys.exit(2)
    sys.exit(bench.main())
