from kulpumpsizer.cli import main

raise SystemExit(main())
