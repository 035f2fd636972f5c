# ----------------------------------------------------------------------------
# __init__.py: KLOVAN measurement and flow package
# ----------------------------------------------------------------------------

# Pump clock period, as the clk source of benches/fixture.sp
PERIOD = 667e-9
