"""whittle: sizes SKY130 pixel front-ends from measured device tables, and draws them."""
