"""Loop model figures"""

from model.analysis import main

raise SystemExit(main())
