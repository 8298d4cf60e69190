"""Command-line entry point: python -m pumpclk <command> ...  (see --help)."""
from .cli import main

raise SystemExit(main())
