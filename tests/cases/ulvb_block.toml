# The block of issue 6 (tests/cases/ulvb_block.v): floorplan, pins and flow settings for `ulvbootlabs block`.
# Units: um. Rows, site, rails and the tap distance come from tech/row.toml and ulvbootlabs.tech.tap_plan.

[block]
design = "ulvb_block"
verilog = "ulvb_block.v"
rows = 9                 # core height = rows x 5.10 (rows 0 and 8 hold taps every 13.8 um)
core_sites = 192         # core width in sites (88.32 um): the last tap of the checkerboard does not abut the
                         # right end cap (see README, Block)
margin_x = 5.52          # die edge to core (12 sites), room for the pins
margin_y = 5.10          # one row
density = 0.5            # global placement target density
seed = 1                 # detailed router seed (the only random choice; placement is deterministic)

[pins]
# Inputs on the left edge, outputs on the right: the drivers' outputs cross the block (long routes).
left = ["a_fast", "ck_fast", "a_lean", "ck_lean"]
right = ["y_conv_fast", "y_ee_fast", "y_ck_fast", "y_hi_fast", "y_lo_fast",
         "y_conv_lean", "y_ee_lean", "y_ck_lean", "y_hi_lean", "y_lo_lean"]
hor_layer = "met3"
ver_layer = "met2"

[place]
# The four bootstrapped drivers stand fixed at the left end of rows 1, 3, 5 and 7, abutting the end cap, where
# tapcell's checkerboard leaves a full tap gap (26.68 um: the fast boot_ee is that wide since issue 14); their
# outputs cross the block to the pins on the right edge (long routes).
fixed_left = { u_fast_conv = 1, u_fast_ee = 3, u_lean_conv = 5, u_lean_ee = 7 }

[decap]
# insert_decap fills to a target with the largest capacitor first: three fast decaps then one sleep-lean
# (the stated capacitances are the cells' own, cells/decap/cell.toml).
target_ff = 63.4

[sta]
# Each input pin gets the smallest input transition of the delay tables of its build and corner (the pin
# name ends in the build: _fast or _lean).
output_load_pf = 0.005                        # 5 fF, the characterization's own load
