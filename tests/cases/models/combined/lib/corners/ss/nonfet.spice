* devices other than FETs at ss
