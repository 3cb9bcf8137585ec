# ----------------------------------------------------------------------------------------
# make_tracks.tcl  Routing tracks on the cells' pin grid
# ----------------------------------------------------------------------------------------
# The uv cells put their pin access points on a 0.48 um x by 0.42 um y grid, which the
# platform's tracks (Metal1 0.48 um in y, Metal2 0.42 um in x) do not reach. Metal1 to
# Metal5 take that grid, and TopMetal1 and TopMetal2 keep the platform's tracks.

# signal layers
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal2    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42

# power layers
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
