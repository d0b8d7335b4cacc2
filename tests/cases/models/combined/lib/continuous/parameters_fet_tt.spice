.param fet_typical=1
