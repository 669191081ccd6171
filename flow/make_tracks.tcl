# Routing tracks on the cells' grid: the site is 0.48 um wide and 3.78 um (9 x 0.42) high, so vertical tracks
# step 0.48 um and horizontal ones 0.42 um on Metal1 to Metal5. The platform's own tracks miss that grid;
# 'signoff help closing' records that this grid cut routing time to a third on IHP.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# the top metals carry only the power grid: the platform's pitches
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
