from gumsar_sizer.kit.generators import Kit, generator_limits, tcl_list
from gumsar_sizer.kit.models import (DEVICES, KIT, LIMITS, MIM, NFET, PFET, RES, Corner, KitError, Scope, assignments,
                                     corners)
from gumsar_sizer.kit.tables import (TABLE_LENGTHS, TABLE_OUTPUTS, TABLE_STEP, TABLE_WIDTH, characterise, interpolate,
                                     op_deck, op_table, operating_point, report)
