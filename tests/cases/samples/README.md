# Sample files of the 7.3 copy-count tests (tests/test_direct_three_state.py)

TEST-ONLY files in the format of config/ci_sample.toml (kipin/sample.py), written for these tests:
the copy counts of `[direct] copies` each side of limits.toml [driver] copies_min..copies_max (1..8),
just inside (1 and 8) and just past (0 and 9).
