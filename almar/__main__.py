from almar.cli import main

raise SystemExit(main())
