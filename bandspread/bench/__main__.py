import sys

from bandspread.bench import jitter, line

if len(sys.argv) > 1 and sys.argv[1] in ("noise_static", "jitter"):
    sys.exit(jitter.main())
sys.exit(line.main())
