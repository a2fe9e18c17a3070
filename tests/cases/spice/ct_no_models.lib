* ct_no_models.lib - an empty model library for decks of made-up cells
.lib tt
.endl tt
