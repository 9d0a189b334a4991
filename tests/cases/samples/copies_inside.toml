# TEST-ONLY (tests/cases/samples/README.md): copy counts just inside [driver] 1..8
[direct]
copies = [1, 8]
