"""Liberty: the typed model of a characterised library (model), the builder from characterisation results
(builder), reader (liberty-parser), writer, merge. Characterisation results in, files OpenSTA and Yosys
read out."""
from .builder import build_cell  # noqa: F401
from .merge import MERGE_KEYS, merge  # noqa: F401
from .model import (CAP_VARS, DELAY_TABLES, POWER_TABLES, TIME_VARS, Cell, InternalPower, LeakageState, Library,  # noqa: F401
                    OperatingPoint, PgPin, Pin, Sequential, Table, TimingArc)
from .reader import cell_to_model, power_to_model, pvt_of, read_library, scale_leakage  # noqa: F401
from .writer import lib_path, library_text, num, write_cells, write_library  # noqa: F401
