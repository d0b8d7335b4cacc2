* devices other than FETs at tt
