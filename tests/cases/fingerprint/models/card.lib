* model card
.model made_up_nmos nmos level=1
