"""thresholdtablewatch: a characterisation bench for sky130 standard cells and devices.

Pipeline, one module per stage:
  kit -> decks -> runner (+ cache, pool) -> measure -> fitting / tables -> liberty -> checks
"""
__version__ = "0.1.0"
