#!/usr/bin/env python3
"""Fail when an A-device (XSPICE) card of a deck carries more than MAX_TOKENS tokens.

ngspice-45 keeps every token that it reads from one A-device card in a static table of 512
entries (the local garbage collector of its XSPICE card parser) and reads each card twice, so a
card with more than about 255 tokens writes past the table's end into the front end's own
static data, such as its command-completion word tree (doc/robustness.md). Continuation lines
are joined, brackets count as tokens, and the lines of .control sections are not cards.

Usage: check_cards.py DECK...   (exit 0 when every card is short enough, 1 otherwise)
"""
import sys

MAX_TOKENS = 250


def cards(text):
    """Yield (line number, joined card) for every element card outside .control sections."""
    joined = []
    in_control = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        low = stripped.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    for number, card in joined:
        yield number, card


def token_count(card):
    return len(card.replace("[", " [ ").replace("]", " ] ").split())


def long_cards(text, limit=MAX_TOKENS):
    """(line number, instance name, tokens) of every A-device card over the limit."""
    found = []
    for number, card in cards(text):
        if card[:1] in "aA":
            count = token_count(card)
            if count > limit:
                found.append((number, card.split()[0], count))
    return found


def main(paths):
    if not paths:
        print("check_cards.py: no deck given")
        return 1
    bad = 0
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            print(f"{path}: cannot be read ({error})")
            bad += 1
            continue
        for number, name, count in long_cards(text):
            print(f"{path}:{number}: A-device card {name} has {count} tokens, more than {MAX_TOKENS}")
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
