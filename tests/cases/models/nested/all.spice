* shared by every corner
.option scale=1.0u
.lib "sections.spice" typical
