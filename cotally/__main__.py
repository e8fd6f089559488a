from cotally.cli import main

raise SystemExit(main())
