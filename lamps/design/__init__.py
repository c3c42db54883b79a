"""Design spaces, sized designs and the netlists rendered from them."""
