* tt models
