.param sheet_typical=120
