import sys

from bandspread.bench.line import main

sys.exit(main())
