from gumsar_sizer.layout.footprints import Footprint, Pin, hint, mim_footprint
from gumsar_sizer.layout.magic import run, write_tcl
from gumsar_sizer.layout.plan import Floorplan, Placement, floorplan, signal_trunks
from gumsar_sizer.layout.rules import UNIT, shift, um, units
