import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
copy = layout.create_cell(f"{top.name}_copy")
copy.copy_tree(top)
layout.write(target)
