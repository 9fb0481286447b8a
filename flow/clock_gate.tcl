techmap -map $::env(CLOCK_GATE_MAP)
hierarchy -top $::env(DESIGN_NAME)
