* specialized cells at tt
