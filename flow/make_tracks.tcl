# ----------------------------------------------------------------------------
# make_tracks.tcl   routing tracks on the standard-cell grid
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' pin grid, so Metal1 to Metal5 take
# the site width across and a ninth of the row height upright. The top
# metals carry only the power grid and keep the platform's pitches.

set site_pitch 0.48
set row_pitch  0.42

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch $site_pitch -y_offset 0.0 -y_pitch $row_pitch
}

make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
