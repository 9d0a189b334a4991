# TEST-ONLY (tests/cases/samples/README.md): a copy count just above [driver] copies_max
[direct]
copies = [1, 9]
