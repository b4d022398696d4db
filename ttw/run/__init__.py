"""Running rendered decks: ngspice in batch (runner), the content-keyed result cache (cache), the joblib /
Dask job pool (pool). Knows decks as text and results as measures; nothing of cells or Liberty."""
