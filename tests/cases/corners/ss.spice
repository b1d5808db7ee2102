* ss models
