# Copy a one-cell GDS under another top cell name

import sys
import klayout.db as db

source, target, name = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{source} has {len(tops)} top cells")
tops[0].name = name
layout.write(target)
print(f"wrote {target} with top cell {name}")
