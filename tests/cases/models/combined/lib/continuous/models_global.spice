.param global_factor=1
