"""Block decks at one corner of the kit, outside the sign-off"""
