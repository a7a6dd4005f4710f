* synthetic stand-in for tests/test_datasheet.py: the file name says the schematic was simulated
