<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description/>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>import os
import sys

# Repository root
try:
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
except NameError:
    root = os.environ.get("AMBLE_CARRY_ROOT")
    if not root:
        raise RuntimeError("set AMBLE_CARRY_ROOT to the amble-carry checkout")
root = os.path.normpath(root)
if root not in sys.path:
    sys.path.insert(0, root)

from amble_carry.pcells import library

library.register()
</text>
</klayout-macro>
