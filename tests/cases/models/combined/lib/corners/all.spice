* shared by every corner
