# TEST-ONLY (tests/cases/samples/README.md): a copy count just below [driver] copies_min
[direct]
copies = [0, 2]
