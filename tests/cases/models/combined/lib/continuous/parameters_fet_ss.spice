.param fet_slow=1
