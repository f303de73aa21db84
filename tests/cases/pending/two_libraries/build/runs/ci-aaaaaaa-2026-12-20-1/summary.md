Summary of the constructed run ci-aaaaaaa-2026-12-20-1.
