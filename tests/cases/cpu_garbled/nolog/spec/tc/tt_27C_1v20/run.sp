* tc deck
