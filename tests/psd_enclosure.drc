# psdm enclosure of p diffusion and p tap, except at butting edges (psd.5a)
#
# The kit's KLayout deck (sky130A_mr.drc) has no psdm enclosure rule, and signoff's DRC
# with it and Magic passed a layout that broke this one, so the drawn blocks are held to
# it here. Run with klayout -b -r, giving input, top_cell and report with -rd.

source($input, $top_cell)
report("psdm enclosure of p diffusion and tap", $report)
threads(1)
deep

diff = polygons(65, 20)
tap = polygons(65, 44)
nsdm = polygons(93, 44)
psdm = polygons(94, 20)

difftap = diff + tap
p_difftap = difftap & psdm
n_difftap = difftap & nsdm
# an edge where p tap meets n diffusion, or p diffusion n tap, needs no enclosure
butting = p_difftap.edges & n_difftap.edges

psdm.enclosing(p_difftap, 0.125, euclidian).not_interacting(butting).output(
  "psd.5a", "min. enclosure of diffusion or tap by psdm, except butting edges: 0.125 um")
