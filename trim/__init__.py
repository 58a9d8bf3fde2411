"""bisque-sense one-point production trim (architecture, Trim; design review R8 and R18)."""
