Summary of the constructed run ci-bbbbbbb-2026-12-20-2.
