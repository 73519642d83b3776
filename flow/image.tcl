# Picture of the routed ms_top: signal routing and pins, without cells or the power grid

read_db $::env(RESULTS_DIR)/6_final.odb

proc draw_layout {} {
  gui::fit
  gui::set_display_controls "*" visible false
  gui::set_display_controls "Layers/*" visible true
  gui::set_display_controls "Nets/*" visible true
  gui::set_display_controls "Nets/Power" visible false
  gui::set_display_controls "Nets/Ground" visible false
  gui::set_display_controls "Shape Types/*" visible true
  gui::set_display_controls "Misc/Scale bar" visible true
  save_image -width 360 $::env(IMAGE)
}

# The picture needs the GUI's renderer, which runs headless under gui::show.
gui::show draw_layout false
