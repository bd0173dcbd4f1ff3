# Prints a sentinel if KLayout's own Python can import klayout.db (.ci/run checks it).
import klayout.db
print("KLAYOUT_PY_OK")
