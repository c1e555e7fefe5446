"""pfd schematic"""

import xsch

delay_cell = "dlygate4sd3_1"

s = xsch.SectionSheet("pfd: armed tri-state PFD")

# Add ports in subcircuit order
for kind, lab in [("ipin", "ref_cmos"), ("ipin", "ring_cmos"), ("ipin", "arm"), ("opin", "up"), ("opin", "dn"),
                  ("opin", "ref_first"), ("iopin", "vddl"), ("iopin", "vss")]:
    s.port(kind, lab)

s.section("edge flops", 0, 0)
s.cell("dfrbp_1", dict(CLK="ref_cmos", D="arm", RESET_B="rst_n", Q="qu", Q_N="qu_n"),
       "D at arm: an edge counts only while armed")
s.cell("dfrbp_1", dict(CLK="ring_cmos", D="arm", RESET_B="rst_n", Q="qd", Q_N="qd_n"), "same as the reference flop")
s.cell("nor2_2", dict(A="qu_n", B="rst", Y="up"),
       "x2: drives the pump input; gated by rst, so the flop's 260 ps clear adds no width")
s.cell("nor2_2", dict(A="qd_n", B="rst", Y="dn"), "same as the up gate")

s.section("reset path", 0, 600)
s.cell("nand2_1", dict(A="qu", B="qd", Y="both_n"), "both edges seen")
s.cell(delay_cell, dict(A="both_n", X="both_dly_n"),
       "reset delay: 400 ps overlap, so the pump's 2.5 V switch path is fully on and linear")
s.cell("nand2_1", dict(A="arm", B="both_dly_n", Y="rst"), "arm low clears both flops")
s.cell("inv_1", dict(A="rst", Y="rst_n"), "reset polarity for the flops")

s.section("first-edge flop", 0, 1200)
s.cell("dfrbp_1", dict(CLK="qd", D="qu", RESET_B="vddl", Q="ref_first", Q_N="ref_first_n"),
       "samples up on the ring edge; resolves beyond its setup time, about 100 ps")
s.cell("dfrbp_1", dict(CLK="qu", D="qd", RESET_B="vddl", Q="ring_first", Q_N="ring_first_n"),
       "mirror flop: equal loads on qu and qd")

s.section("wire loads", 0, 1800)
for net, c in [("ref_cmos", "5f"), ("ring_cmos", "5f"), ("arm", "5f"), ("qu", "3f"), ("qd", "3f"),
               ("qu_n", "2f"), ("qd_n", "2f"), ("up", "15f"), ("dn", "15f"), ("both_n", "2f"),
               ("both_dly_n", "1f"), ("rst", "5f"), ("rst_n", "5f"), ("ref_first", "10f"), ("ref_first_n", "1f"),
               ("ring_first", "1f"), ("ring_first_n", "1f")]:
    s.wire(net, c)

# Write the sheet
s.write(xsch.output("pfd"))
