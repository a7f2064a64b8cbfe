[[spec]]
name = "model_sndr_wide"
figure = "model.sndr_wide_db"
min = 72.0
about = "peak SNDR, wide"

[[spec]]
name = "stretch_sndr_narrow"
figure = "model.sndr_narrow_db"
min = 80.0
stretch = true
about = "stretch: narrow SNDR"
