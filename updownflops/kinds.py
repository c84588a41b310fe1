# ----------------------------------------------------------------------------
# kinds.py
# Constraint kinds of placer, router and drawing
# ----------------------------------------------------------------------------
# The generator names each constraint it is given by one of these kinds, and
# the independent checker holds one check for each. This list and the kit's
# rule values are all that the two share.

PLACER = ("shared_diffusion", "demand")

ROUTER = ("terminal", "connect", "overlap", "endcap", "spacing_h", "spacing_v", "spacing_d",
          "pin", "min_area", "poly", "pad_beside", "jumper", "cut", "margin", "metal2", "width")

DRAWING = ("grid", "notch", "gate_space", "connectivity", "rails", "wells", "ties")

ALL = PLACER + ROUTER + DRAWING
