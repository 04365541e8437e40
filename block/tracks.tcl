# Routing tracks of the edra frame for OpenROAD (MAKE_TRACKS), read from the frame the
# cells are drawn in.
set edra_layout [file join [file dirname [file normalize [info script]]] .. layout]
source [file join $edra_layout geometry.tcl]
set edra_tracks_frame [edra::geom::read_frame [file join $edra_layout frame.tcl]]

# make_tracks fills the other direction of a one-way layer from the technology LEF,
# so li1 also gets tracks across; the flow routes nothing on li1.
foreach layer [dict keys [dict get $edra_tracks_frame tracks]] {
    lassign [edra::geom::track_spec $edra_tracks_frame $layer] direction pitch offset
    switch -- $direction {
        vertical {
            make_tracks $layer -x_offset $offset -x_pitch $pitch
        }
        horizontal {
            make_tracks $layer -y_offset $offset -y_pitch $pitch
        }
        both {
            make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
        }
    }
}
