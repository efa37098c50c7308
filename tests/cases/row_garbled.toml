[[spec]
name = "core_dvbe_vt"
