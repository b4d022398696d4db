"""Liberty: the model of a characterised library (model), reader (liberty-parser), writer, merge.
The first two lines of the pipeline's end: characterisation results in, files OpenSTA and Yosys read out."""
from .merge import MERGE_KEYS, merge  # noqa: F401
from .model import CAP_VARS, DELAY_TABLES, TIME_VARS  # noqa: F401
from .reader import cell_to_model, pvt_of, read_library, scale_leakage  # noqa: F401
from .writer import lib_path, library_text, num, write_cells, write_library  # noqa: F401
