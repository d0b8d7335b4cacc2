* specialized cells at ss
